#!/usr/bin/env python3
"""Corner headers for plain ngspice runs"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from narsen.corners import corners, header  # noqa: E402
from narsen.spice import spiceinit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="corner name: " + ", ".join(corners()))
    parser.add_argument("--seed", type=int, help="mismatch seed")
    parser.add_argument("--folder", type=Path, help="also write .spiceinit and header.spice here")
    args = parser.parse_args()
    text = header(args.corner, args.seed)
    if args.folder:
        args.folder.mkdir(parents=True, exist_ok=True)
        (args.folder / "header.spice").write_text(text)
        (args.folder / ".spiceinit").write_text(spiceinit())
    else:
        print(text, end="")


if __name__ == "__main__":
    main()
