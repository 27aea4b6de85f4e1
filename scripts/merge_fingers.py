# ---------------------------------------------------------------------------
# merge_fingers.py     Merge parallel MOS fingers of an extracted netlist
# ---------------------------------------------------------------------------

"""Join equal MOS devices in parallel into one instance with m set.

Magic extracts the coarse switch set as 64 devices of one finger each, which
costs the long transistor runs twice the CPU of the schematic's one device of
64 fingers. Devices in parallel with the same model and the same sizes,
diffusion areas and perimeters (a flipped one with its areas swapped) become
one instance with m set to their count, which the kit's device subcircuits
pass on as a multiplier. Every other line is copied as it is.

Merging into one device of many fingers instead (ng) changed the coarse step
of the extracted core by 0.25 LSB, so it is not done.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SIZES = ("w", "l", "ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(Exception):
    """A line that cannot be read as a device of the kit."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a value: '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def join_continuations(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip("\n"))
    return joined


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) or None for other lines."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or not any(word in MOS_MODELS for word in words):
        return None
    if len(words) < 6 or words[5] not in MOS_MODELS:
        raise NetlistError(f"{words[0]}: a MOS device needs four nets before its model")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]}: no {key}")
    return words[0], words[1:5], words[5], parameters


def merge(lines):
    """The netlist with equal parallel devices merged, as a list of lines."""
    lines = join_continuations(lines)
    groups, output = {}, []
    for line in lines:
        device = parse_mos(line)
        if device is None:
            output.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if "m" in parameters:
            raise NetlistError(f"{name}: already has m")
        for key in SIZES:
            if key in parameters:
                number(parameters[key])
        flipped = drain > source
        if flipped:
            drain, source = source, drain
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            parameters = {swap.get(k, k): v for k, v in parameters.items()}
        key = (model, gate, bulk, drain, source, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0}
            output.append(key)
        groups[key]["count"] += 1

    result = []
    for item in output:
        if isinstance(item, str):
            result.append(item)
            continue
        model, gate, bulk, drain, source, parameters = item
        group = groups[item]
        words = [group["name"], drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in parameters]
        if group["count"] > 1:
            words.append(f"m={group['count']}")
        result.append(" ".join(words))
    return result


def main(arguments):
    if len(arguments) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{arguments[0]}: no .subckt")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments[1], "w") as handle:
        handle.write("* Parallel MOS fingers merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in join_continuations(lines) if parse_mos(line))
    after = sum(1 for line in merged if parse_mos(line))
    print(f"{arguments[1]}: {before} MOS devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
