"""kulan-notch measurement code: reads the ngspice `wrdata` records that the benches write into
$SIGNOFF_DIR and prints figures as `name = number` lines.

One module per bench, each run as `python3 -m measure.NAME`: tone, band, block, swc, lo, loop, startup.
Shared parts: wrdata (the file reader), dsp (window integrals, coherent tones, drift), cli (arguments,
output, failures). Every module exits non-zero with a one-line reason on stderr when a figure cannot be
made; it never prints a default or a guess in its place.
"""
import os

# The fits are small and several simulations share the machine: no BLAS thread pool.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
