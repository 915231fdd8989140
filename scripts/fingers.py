"""Merge parallel MOS fingers of an extracted netlist"""

import argparse
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")


def number(text):
    """Read a SPICE number such as 10.38u."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def merge(lines):
    """Return the lines with every set of parallel fingers as one device, and the device counts before and after."""
    merged = []
    fingers = None
    before = after = 0
    for line in lines:
        words = line.split()
        head = words[0].lower() if words else ""

        # collect the fingers of each subcircuit by their nets, model, length and finger width
        if head == ".subckt":
            fingers = {}
        is_mos = head.startswith("x") and len(words) > 5 and re.fullmatch(r"sg13_(lv|hv)_[np]mos", words[5])
        if fingers is not None and is_mos:
            params = dict(word.split("=", 1) for word in words[6:])
            missing = [key for key in ("l", *SUMMED) if key not in params]
            if missing or "ng" in params or "m" in params:
                raise ValueError(f"finger without {', '.join(missing) or 'a single gate'}: {line}")
            key = (tuple(words[1:6]), params["l"], number(params["w"]))
            fingers.setdefault(key, []).append((words[0], params))
            before += 1
            continue

        # write each set as one device with ng fingers, in place of its first finger
        if head == ".ends":
            if fingers is None:
                raise ValueError(".ends without .subckt")
            for (nets, length, _), devices in fingers.items():
                name, params = devices[0]
                totals = {key: sum(number(device[key]) for _, device in devices) for key in SUMMED}
                rest = [f"{key}={value}" for key, value in params.items() if key not in ("l", *SUMMED)]
                sizes = " ".join(f"{key}={totals[key]:.6g}" for key in SUMMED)
                merged.append(f"{name} {' '.join(nets)} {sizes} l={length} ng={len(devices)} {' '.join(rest)}".rstrip())
                after += 1
            fingers = None
        merged.append(line)
    if fingers is not None:
        raise ValueError(".subckt without .ends")
    return merged, before, after


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("merged")
    args = parser.parse_args()
    try:
        lines, before, after = merge(Path(args.extracted).read_text().splitlines())
    except (OSError, ValueError) as error:
        sys.exit(f"fingers: {args.extracted}: {error}")
    Path(args.merged).parent.mkdir(parents=True, exist_ok=True)
    Path(args.merged).write_text("\n".join(lines) + "\n")
    print(f"fingers: {args.extracted}: {before} MOS fingers as {after} devices")


if __name__ == "__main__":
    main()
