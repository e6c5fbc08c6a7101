"""Pieces of the biquad netlist that the model's block decks simulate as they are drawn."""

import re

MIM = "sky130_fd_pr__cap_mim_m3_1"
GROUPS = ("c1", "c2", "c3", "c4", "ca", "cb", "ca_bank", "cb_bank")
INSTANCE = re.compile(r"^X(C1|C2|C3|C4|CA|CB|CA_BANK|CB_BANK)_([PN])\d+$", re.IGNORECASE)
COMMENT = re.compile(r"(?:^|\s)\$(?=\s|$)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


class NetlistError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        # a comment starts at a lone $, so that $ROOT and other placeholders stay
        line = COMMENT.split(raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit(text, name):
    """Logical lines inside .subckt name."""
    inside = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = []
            continue
        if inside is not None:
            if words[0] == ".ends":
                return inside
            inside.append(line)
    raise NetlistError(f"no complete .subckt {name}")


def value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", word.lower())
    if not match:
        raise NetlistError(f"'{word}' is not a capacitance")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def mim_instances(lines):
    """MIM instances of the capacitor groups as (group, side, name, w, l)."""
    found = []
    for line in lines:
        words = line.split()
        lowered = [word.lower() for word in words]
        if MIM not in lowered:
            continue
        match = INSTANCE.match(words[0])
        if not match:
            raise NetlistError(f"MIM instance {words[0]} belongs to no capacitor group")
        size = {}
        for word in lowered[lowered.index(MIM) + 1:]:
            key, _, number = word.partition("=")
            size[key] = number
        try:
            w, l = float(size["w"]), float(size["l"])
        except (KeyError, ValueError):
            raise NetlistError(f"{words[0]} has no readable w and l") from None
        if w <= 0 or l <= 0:
            raise NetlistError(f"{words[0]} has a size that is not positive")
        found.append((match.group(1).lower(), match.group(2).lower(), words[0], w, l))
    for group in ("c1", "c2", "c3", "c4", "ca", "cb"):
        for side in "pn":
            if not any(g == group and s == side for g, s, *_ in found):
                raise NetlistError(f"no MIM instance of {group.upper()} on side {side}")
    return found


def capacitor_deck(lines):
    """Instances of every group and side between a driven node and a current probe."""
    instances = mim_instances(lines)
    out = []
    for group, side, name, w, l in instances:
        out.append(f"{name} top_{group}_{side} probe_{group}_{side} {MIM} w={w:g} l={l:g}")
    keys = sorted({(group, side) for group, side, *_ in instances})
    for group, side in keys:
        out.append(f"vdrive_{group}_{side} top_{group}_{side} 0 dc 0 ac 1")
        out.append(f"vsense_{group}_{side} probe_{group}_{side} 0 0")
    return "\n".join(out) + "\n", keys


def fixed_loads(lines):
    """Plain capacitors of the biquad (estimated bottom plates and wires) by name."""
    loads = {}
    for line in lines:
        words = line.split()
        if words[0][0] in "cC" and len(words) >= 4:
            loads[words[0].upper()] = value(words[3])
    return loads


def sampling_branch(lines, group="c1"):
    """Subcircuit of one switched capacitor with its switches and bottom plates, as in the biquad.

    The branch keeps the biquad's own node names, so its ports are those of the biquad that it
    touches: the two sources, the two summing nodes, vcm, the eight phases and the supplies.
    """
    prefix = group.upper()
    body = [line for line in lines
            if re.match(rf"^X{prefix}_[PN]\d+\s", line, re.IGNORECASE)
            or re.match(rf"^XS{prefix}[PN]_\d+\s", line, re.IGNORECASE)
            or re.match(rf"^CBP_{prefix}[PN]\s", line, re.IGNORECASE)]
    if not any(line.upper().startswith(f"XS{prefix}") for line in body):
        raise NetlistError(f"no switch of {prefix} in the biquad")
    ports = {"c1": "inp inn sap san", "c2": "outp outn sap san",
             "c3": "oap oan sbn sbp", "c4": "outp outn sbp sbn"}[group]
    header = (f".subckt sampling_branch {ports} vcm ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db "
              "vdd vss")
    return "\n".join([header, *body, ".ends sampling_branch"]) + "\n"


def included(path, root):
    """The file and every file it includes, depth first; paths resolve against root."""
    files, pending = [], [path]
    while pending:
        current = pending.pop(0)
        if current in files:
            continue
        if not current.is_file():
            raise NetlistError(f"{current} is missing")
        files.append(current)
        for line in logical_lines(current.read_text()):
            words = line.split()
            if words[0].lower() == ".include" and len(words) > 1:
                name = words[1].strip("'\"")
                if name.startswith("$ROOT/"):
                    name = name[len("$ROOT/"):]
                if "$" not in name:
                    target = root / name if not name.startswith("/") else type(root)(name)
                    pending.append(target)
    return files


def kit_cells(texts, defined, library):
    """Subcircuits of the kit's standard cells that the texts instantiate and defined lacks.

    signoff's netlist carries the kit cells of the listed blocks only, so a deck of the whole
    filter takes the cells of the parents (pin buffers, tie cells, the control logic) from the
    kit's library.
    """
    pattern = re.compile(r"\b(sky130_fd_sc_\w+)\b", re.IGNORECASE)
    used = set()
    for text in texts:
        for line in logical_lines(text):
            if line[0] in "xX":
                used.update(name.lower() for name in pattern.findall(line))
    have = {line.split()[1].lower() for line in logical_lines(defined)
            if line.lower().startswith(".subckt")}
    blocks, current, name = {}, None, None
    for line in library.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, current = words[1].lower(), [line]
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "\n".join(current)
                current = None
    missing = sorted(used - have)
    absent = [cell for cell in missing if cell not in blocks]
    if absent:
        raise NetlistError(f"the kit's library has no {', '.join(absent)}")
    return "\n\n".join(blocks[cell] for cell in missing) + "\n"
