"""Cuts the stored lock run from a lock run's waves: python3 cut.py LOCK.TXT OUT.TXT FROM_NS TO_NS EVERY"""
import sys

source, target, start, stop, every = sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]), int(sys.argv[5])
lines = open(source).read().splitlines()
kept = [" ".join(lines[0].split())]
rows = [line.split() for line in lines[1:] if line.strip()]
rows = [row for row in rows if start <= float(row[0]) * 1e9 <= stop]
kept += [" ".join(row) for row in rows[::every]]
open(target, "w").write("\n".join(kept) + "\n")
