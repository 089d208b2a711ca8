import re
import sys

for path in sys.argv[1:]:
    fl, runs, tstop, tag = {}, {}, None, None
    for line in open(path):
        m = re.match(r"fl_(\w+)\s+=\s+(\S+)", line)
        if m:
            fl[m.group(1)] = float(m.group(2))
        m = re.match(r"==== tran to (\S+) s", line)
        if m:
            tstop = m.group(1)
            runs[tstop] = {}
        m = re.match(r"(dc|pp)_(\w+)\s+=\s+(\S+)", line)
        if m and tstop:
            tag = m.group(2)
            runs[tstop].setdefault(tag, {})[m.group(1)] = float(m.group(3))
        m = re.search(r"THD: (\S+) %", line)
        if m and tstop and tag:
            runs[tstop][tag]["thd"] = float(m.group(1))
    print(path)
    for t, rows in runs.items():
        print(f"  tran to {t} s")
        print(f"  {'tag':5} {'f_lower/Hz':>10} {'out DC/mV':>10} {'out pp/mV':>10} {'THD/%':>10}")
        for tag, r in rows.items():
            print(f"  {tag:5} {fl.get(tag, float('nan')):10.3g} {1e3*r['dc']:10.1f} "
                  f"{1e3*r['pp']:10.1f} {r['thd']:10.2g}")
