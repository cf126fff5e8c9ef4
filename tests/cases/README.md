# Test cases

Every file in this folder is written by `make_cases.py` (run it from anywhere
to write them again). The tables are synthetic sweeps, spectra and malformed
files with known answers for the short tests.
