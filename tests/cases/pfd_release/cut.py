"""Cuts a stored release record from the release case of a pfd_cases.txt: python3 cut.py PFD_CASES.TXT OUT.TXT"""
import sys

import numpy as np

from bqs import measure, pump

COLUMNS = {"v(vdd)": "v(vdd)", "v(en)": "v(en_seq)", "v(ref)": "v(ref_rel)", "v(div)": "v(div_case)",
           "v(up)": "v(up_rel)", "v(dn)": "v(dn_rel)"}

data = measure.read_wrdata(sys.argv[1], pump.CASE_WAVES)
lines = ["time " + " ".join(COLUMNS)]
for time in np.arange(13.5e-9, 26.5e-9 + 1e-15, 20e-12):
    lines.append(f"{time:.4e} " + " ".join(f"{np.interp(time, data['time'], data[name]):.3f}"
                                           for name in COLUMNS.values()))
open(sys.argv[2], "w").write("\n".join(lines) + "\n")
