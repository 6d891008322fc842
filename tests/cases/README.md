# Test inputs

Every file here is written by one of the scripts beside it; edit the script and run it
from this folder, not the files.

| files | generator |
|---|---|
| snm_*.txt | snm_cases.py (synthetic butterflies with a known largest square) |
| wtrip_*.txt | wtrip_cases.py (synthetic write-trip sweeps) |
| offset_*.log | offset_cases.py (offset bench logs with offsets of known sign) |
