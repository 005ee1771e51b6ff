import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import twoport  # noqa: E402
from model.amplifier import band_figures  # noqa: E402


def main(paths):
    if not paths:
        print("usage: touchstone.py FILE.s2p ...", file=sys.stderr)
        return 2
    for path in paths:
        try:
            figures = band_figures(twoport.read(path))
        except (ValueError, OSError) as error:
            print(f"touchstone: {error}", file=sys.stderr)
            return 1
        print(f"{path}: S21 {figures['s21_min_db']:.2f} dB or more in band, "
              f"{figures['s21_4g6_db']:.2f} dB at 4.6 GHz, S11 {figures['s11_max_db']:.2f} dB or less, "
              f"NF {figures['nf_max_db']:.2f} dB or less")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
