import os

# one BLAS thread and one fixed kernel, so the fits and programs give the same digits on every x86 machine;
# this must happen before numpy loads its OpenBLAS
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[name] = "1"
os.environ["OPENBLAS_CORETYPE"] = "Prescott"
