import sys
import numpy as np

log_path = sys.argv[1]
targets = [float(x) for x in sys.argv[2:]] or [1.0, 50.0]

rows = [line.split()[1:] for line in open(log_path) if line.startswith("row ")]
names = rows[0][1:]
data = np.array([[float(x) for x in r] for r in rows[1:]])
vsg = data[:, 0]

print("variant " + " ".join(f"vsg@{t:g}Hz" for t in targets))
for k, name in enumerate(names):
    logf = np.log(data[:, k + 1])
    picks = []
    for t in targets:
        inside = (logf.min() < np.log(t) < logf.max()) and np.all(np.diff(logf) >= 0)
        picks.append(f"{np.interp(np.log(t), logf, vsg):.4f}" if inside else "n/a")
    print(name, " ".join(picks))
