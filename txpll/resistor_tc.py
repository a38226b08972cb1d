"""The xhigh_po body with its card's own temperature coefficient, through a run-time copy of the kit's card."""

from __future__ import annotations

import re
from pathlib import Path

from txpll import channel

DEVICE = "sky130_fd_pr__res_xhigh_po"
BODY_MODEL = "resbody"
COEFFICIENTS = ("tc1", "tc2", "tnom")
FOLDER = "resistor_tc"
HEADER = "header.spice"

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CARD_PAIR = re.compile(r"\s*(\w+)\s*=\s*")
RESISTANCE = re.compile(r"\br\s*=\s*\{", re.IGNORECASE)


class ResistorTcError(ValueError):
    pass


# Card text

def _closing(text, opening):
    """Index of the brace that closes the one at text[opening]."""
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index
    raise ResistorTcError(f"unbalanced braces in {text.strip()!r}")


def card_values(text):
    """{name: value} of a card's name = value list, each value a plain number or a braced expression."""
    values, at = {}, 0
    while text[at:].strip():
        pair = CARD_PAIR.match(text, at)
        if pair is None:
            raise ResistorTcError(f"card text not understood at {text[at:].strip()!r}")
        name, at = pair.group(1).lower(), pair.end()
        if text.startswith("{", at):
            end = _closing(text, at)
            value, at = text[at + 1:end].strip(), end + 1
        else:
            word = re.match(r"[^\s{}=]+", text[at:])
            if word is None or not NUMBER.fullmatch(word.group(0)):
                raise ResistorTcError(f"{name} of the card is neither a number nor a braced expression")
            value, at = word.group(0), at + word.end()
        if not value:
            raise ResistorTcError(f"{name} of the card is empty")
        if name in values:
            raise ResistorTcError(f"the card sets {name} twice")
        values[name] = value
    return values


def _groups(text):
    """Lines of a netlist gathered with their + continuations (comment lines between them kept)."""
    groups = []
    for line in text.splitlines():
        stripped = line.lstrip()
        if groups and (stripped.startswith("+") or (stripped.startswith("*") and _continues(groups[-1]))):
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def _continues(group):
    return not group[0].lstrip().startswith("*")


def _joined(group):
    parts = [line.strip() for line in group if not line.lstrip().startswith("*")]
    return " ".join([parts[0]] + [part[1:].strip() for part in parts[1:]])


def body_coefficients(subckt_text, model=BODY_MODEL):
    """tc1, tc2 and tnom of the body's .model line, as expressions for the copy."""
    cards = []
    for group in _groups(subckt_text):
        words = _joined(group).split()
        if len(words) >= 3 and words[0].lower() == ".model" and words[1].lower() == model:
            cards.append(words)
    if len(cards) != 1:
        raise ResistorTcError(f"{DEVICE} holds {len(cards)} .model {model} lines, not one")
    if cards[0][2].lower() != "r":
        raise ResistorTcError(f".model {model} is of type {cards[0][2]}, not r")
    values = card_values(" ".join(cards[0][3:]))
    missing = [name for name in COEFFICIENTS if name not in values]
    if missing:
        raise ResistorTcError(f".model {model} sets no {', '.join(missing)}")
    return {name: values[name] for name in COEFFICIENTS}


def with_body_tc(subckt_text, model=BODY_MODEL):
    """The subcircuit with its one body resistor's r = {...} multiplied by the card's own TC polynomial.

    ngspice makes a behavioural resistor of any r that depends on v(), and such a resistor ignores
    its card's tc1 and tc2, so the polynomial goes into the expression itself, where temper is live.
    """
    found = body_coefficients(subckt_text, model)
    tc1, tc2, tnom = (f"({found[name]})" for name in COEFFICIENTS)
    out, bodies = [], 0
    for group in _groups(subckt_text):
        line = _joined(group)
        words = line.split()
        if len(words) < 4 or words[0][0].lower() != "r" or words[3].lower() != model:
            out += group
            continue
        bodies += 1
        after_model = line.index(words[3], len(" ".join(words[:3])))
        opening = RESISTANCE.search(line, after_model)
        if opening is None:
            raise ResistorTcError(f"the body {words[0]} has no r = {{...}} expression")
        start = opening.end() - 1
        end = _closing(line, start)
        expression = line[start + 1:end].strip()
        if not expression:
            raise ResistorTcError(f"the body {words[0]} has an empty resistance")
        scaled = (f"({expression}) * (1 + {tc1}*(temper - {tnom}) + {tc2}*(temper - {tnom})**2)")
        out += [line for line in group if line.lstrip().startswith("*")]
        out.append(f"{line[:start]}{{{scaled}}}{line[end + 1:]}")
    if bodies != 1:
        raise ResistorTcError(f"{DEVICE} holds {bodies} resistors of model {model}, not one")
    return "\n".join(out) + "\n"


# Run-time copies

def card_copy(header: Path, folder: Path) -> Path:
    """A copy of the header in folder that includes, in place of the kit file defining the xhigh_po
    card, a copy of that file whose body carries the card's TC. Returns the header copy's path."""
    header = Path(header)
    text = header.read_text(errors="replace")
    files = channel.model_files(text, header.parent)
    try:
        kit_file, definition = channel.kit_definition(files, DEVICE)
    except channel.ChannelError as error:
        raise ResistorTcError(str(error)) from None
    kit_text = Path(kit_file).read_text(errors="replace")
    if kit_text.count(definition) != 1:
        raise ResistorTcError(f"the text of {DEVICE} is not found once in {kit_file}")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    card = folder / Path(kit_file).name
    card.write_text(f"* Generated by txpll/resistor_tc.py from {Path(kit_file).resolve()}, xhigh_po body with "
                    f"its card's TC\n" + kit_text.replace(definition, with_body_tc(definition).rstrip("\n")))

    lines, replaced = [], 0
    for line in text.splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if len(words) >= 2 and words[0].lower() in (".include", ".inc", ".lib"):
            path = Path(words[1]) if Path(words[1]).is_absolute() else header.parent / words[1]
            if path.resolve() == Path(kit_file).resolve():
                path = card
                replaced += 1
            line = " ".join([words[0], f'"{path.resolve()}"'] + words[2:])
        lines.append(line)
    if replaced != 1:
        raise ResistorTcError(f"{header} includes {kit_file} {replaced} times, not once")
    copy = folder / HEADER
    copy.write_text("\n".join(lines) + "\n")
    return copy

