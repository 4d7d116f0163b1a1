import os

# one BLAS thread: the model's matrices are small, and the bench shares the machine with other runs
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
