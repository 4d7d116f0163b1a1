v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {kulan_notch.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -150 -100 0 0 {name=p1 sig_type=std_logic lab=n_rfin}
C {lab_pin.sym} 150 -100 0 1 {name=p2 sig_type=std_logic lab=n_rfout}
C {lab_pin.sym} -150 -60 0 0 {name=p3 sig_type=std_logic lab=n_clk2x}
C {lab_pin.sym} -150 -20 0 0 {name=p4 sig_type=std_logic lab=n_ibias}
C {lab_pin.sym} -150 20 0 0 {name=p5 sig_type=std_logic lab=n_vsw}
C {lab_pin.sym} -150 60 0 0 {name=p6 sig_type=std_logic lab=n_vbn}
C {lab_pin.sym} -150 100 0 0 {name=p7 sig_type=std_logic lab=n_vbp}
C {lab_pin.sym} 150 -20 0 1 {name=p8 sig_type=std_logic lab=n_lsh0}
C {lab_pin.sym} 150 20 0 1 {name=p9 sig_type=std_logic lab=n_lsh1}
C {lab_pin.sym} 150 60 0 1 {name=p10 sig_type=std_logic lab=n_lsh2}
C {lab_pin.sym} 150 100 0 1 {name=p11 sig_type=std_logic lab=n_lsh3}
C {lab_pin.sym} -40 -150 3 1 {name=p12 sig_type=std_logic lab=n_vdd}
C {lab_pin.sym} 40 -150 3 1 {name=p13 sig_type=std_logic lab=n_vddlo}
C {lab_pin.sym} 0 150 1 1 {name=p14 sig_type=std_logic lab=n_vss}
