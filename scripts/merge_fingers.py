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

Equal cap_cmim devices are merged the same way, but only between the plate
nets named with --caps (top plate first). Each merged group shares one
mismatch draw, so the units of the input array, whose separate draws the
steps and the ramp read, must not be named. A named pair with no device on
it fails, because a renamed net would otherwise leave every unit apart.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice [--caps TOP:BOTTOM ...]
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAP_MODEL = "cap_cmim"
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


def parse_device(line, models, nets):
    """(name, [nets], model, {parameter: text}) or None for other lines."""
    words = line.split()
    if not words or not words[0].upper().startswith("X") or not any(word in models for word in words):
        return None
    if len(words) < nets + 2 or words[nets + 1] not in models:
        model = next(word for word in words if word in models)
        raise NetlistError(f"{words[0]}: a {model} needs {nets} nets before its model")
    parameters = {}
    for word in words[nets + 2:]:
        if "=" not in word:
            raise NetlistError(f"{words[0]}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]}: no {key}")
    return words[0], words[1:nets + 1], words[nets + 1], parameters


def parse_mos(line):
    """(name, [d, g, s, b], model, {parameter: text}) or None for other lines."""
    return parse_device(line, MOS_MODELS, 4)


def parse_cap(line):
    """(name, [top, bottom], {parameter: text}) or None for other lines."""
    device = parse_device(line, (CAP_MODEL,), 2)
    if device is None:
        return None
    name, nets, _, parameters = device
    for key in ("w", "l"):
        number(parameters[key])
    return name, nets, parameters


def merge(lines, cap_pairs=()):
    """The netlist with equal parallel devices merged, as a list of lines.

    cap_pairs holds (top, bottom) net pairs whose cap_cmim devices are merged.
    """
    lines = join_continuations(lines)
    cap_pairs = {tuple(pair) for pair in cap_pairs}
    groups, output, caps_found = {}, [], set()
    for line in lines:
        cap = parse_cap(line)
        if cap is not None:
            name, nets, parameters = cap
            if tuple(nets) not in cap_pairs:
                output.append(line)
                continue
            if "m" in parameters:
                raise NetlistError(f"{name}: already has m")
            caps_found.add(tuple(nets))
            key = (CAP_MODEL, tuple(nets), tuple(sorted(parameters.items())))
        else:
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
            if drain > source:
                drain, source = source, drain
                swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
                parameters = {swap.get(k, k): v for k, v in parameters.items()}
            key = (model, (drain, gate, source, bulk), tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0}
            output.append(key)
        groups[key]["count"] += 1

    missing = sorted(cap_pairs - caps_found)
    if missing:
        raise NetlistError("no cap_cmim between " + ", ".join(f"{top} and {bottom}" for top, bottom in missing))

    result = []
    for item in output:
        if isinstance(item, str):
            result.append(item)
            continue
        model, nets, parameters = item
        group = groups[item]
        words = [group["name"], *nets, model] + [f"{k}={v}" for k, v in parameters]
        if group["count"] > 1:
            words.append(f"m={group['count']}")
        result.append(" ".join(words))
    return result


def cap_pair(text):
    nets = text.split(":")
    if len(nets) != 2 or not all(nets):
        raise NetlistError(f"--caps takes TOP:BOTTOM, not '{text}'")
    return tuple(nets)


def main(arguments):
    files, cap_pairs = [], []
    try:
        while arguments:
            word = arguments.pop(0)
            if word == "--caps":
                if not arguments:
                    raise NetlistError("--caps needs TOP:BOTTOM")
                cap_pairs.append(cap_pair(arguments.pop(0)))
            else:
                files.append(word)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if len(files) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(files[0]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{files[0]}: no .subckt")
        merged = merge(lines, cap_pairs)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(files[1], "w") as handle:
        handle.write("* Parallel MOS fingers and the named cap_cmim units merged by scripts/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    joined = join_continuations(lines)
    for kind, parse in (("MOS", parse_mos), ("cap_cmim", parse_cap)):
        before = sum(1 for line in joined if parse(line))
        after = sum(1 for line in merged if parse(line))
        print(f"{files[1]}: {before} {kind} devices merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
