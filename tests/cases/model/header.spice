* test corner
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.temp 27
.param vdd=1.71
