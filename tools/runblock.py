#!/usr/bin/env python3
"""Block bench runner for plain ngspice"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def run(deck, corner, folder, seed=None, timeout=900):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    (folder / ".spiceinit").write_text(header.spiceinit())
    (folder / "run.sp").write_text(title + "\n" + header.header(corner, seed) + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args()
    folder = args.folder or ROOT / "build/blocks" / f"{args.deck.stem}.{args.corner}"
    print(f"running {args.deck} at {args.corner} in {folder}", file=sys.stderr)
    result = run(args.deck, args.corner, folder, args.seed)
    sys.stdout.write(result.stdout)
    # Look for ngspice's error lines only, because a figure's name may hold the word
    failed = result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr,
                                                 re.I | re.M)
    if failed:
        sys.stderr.write(result.stderr[-3000:])
        sys.exit(1)


if __name__ == "__main__":
    main()
