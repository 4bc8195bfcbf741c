import re
import sys


def read(path):
    """Each cycle's (V_rest mV, N2) and the figures n2_final and vrest_mv of a
    calibration log, or exit with the reason."""
    rows, figures = {}, {}
    for line in open(path):
        words = line.split()
        if words[:1] == ["cycle"]:
            if len(words) != 6 or words[2] != "vrest_mv" or words[4] != "n2":
                sys.exit(f"  unparsed line: {line.strip()}")
            rows[int(words[1])] = (float(words[3]), float(words[5]))
        match = re.match(r"^(n2_final|vrest_mv) = *([-+.0-9eE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if sorted(rows) != list(range(1, 13)) or sorted(figures) != ["n2_final", "vrest_mv"]:
        sys.exit(f"  {path} lists cycles {sorted(rows)} and figures {sorted(figures)}")
    return rows, figures
