"""Runnable decks from the project's own decks and the cells that signoff supplies."""

import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class DeckError(Exception):
    pass


def statements(lines):
    """Lines joined with their continuations, comments and inline comments removed."""
    joined = []
    for line in lines:
        text = re.split(r"\s\$(?:\s|$)|\s;|^[$;]", line, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and joined:
            joined[-1] += " " + text.lstrip()[1:]
        else:
            joined.append(text)
    return joined


def defined_subckts(lines):
    return [match.group(1).lower() for match in map(SUBCKT.match, statements(lines)) if match]


def instantiated_subckts(lines):
    """Subcircuit names that x lines refer to (the last word before the parameters)."""
    names = set()
    for statement in statements(lines):
        words = statement.split()
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes:
            names.add(nodes[-1].lower())
    return names


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise DeckError(f"cannot read {path}: {error}") from error


def include_path(line, including, root):
    target = INCLUDE.match(line).group(1).strip("\"'").replace("$ROOT", root)
    return os.path.normpath(os.path.join(os.path.dirname(including), target))


def supplied(lines, cells):
    """True when the file only defines cells that the netlist already holds.

    Helpers that the file uses itself (series resistor segments of a cell, say) go with
    it, because an extraction flattens them away.
    """
    own = defined_subckts(lines)
    outer = set(own) - instantiated_subckts(lines)
    return bool(outer) and outer <= cells


def expand(path, cells, root, chain):
    if path in chain:
        raise DeckError(f"{path} includes itself")
    lines = read_lines(path)
    expanded = []
    for line in lines:
        if not INCLUDE.match(line):
            expanded.append(line.replace("$ROOT", root))
            continue
        target = include_path(line, path, root)
        if not os.path.isfile(target):
            raise DeckError(f"{path}: included file {target} does not exist")
        if supplied(read_lines(target), cells):
            expanded.append(f"* {os.path.relpath(target, root)} comes from the cell netlist")
            continue
        expanded.append(f"* {os.path.relpath(target, root)}")
        expanded.extend(expand(target, cells, root, chain + [path]))
    return expanded


def compose(path, header, netlist, params=None, root=ROOT):
    """Deck text with the header and the cell netlist in place of the leaf cells' own files."""
    path = os.path.abspath(path)
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    for name in (header, netlist):
        if not os.path.isfile(name):
            raise DeckError(f"{name} does not exist")
    netlist_cells = defined_subckts(read_lines(netlist))
    cells = set(netlist_cells)

    lines = read_lines(path)
    if not lines:
        raise DeckError(f"{path} is empty")
    title, body = lines[0], expand(path, cells, root, [])[1:]

    names = netlist_cells + defined_subckts(body)
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DeckError(f"{path}: subcircuits defined twice: {', '.join(twice)}")

    top = [title, f".include {header}", f".include {netlist}"]
    top += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(top + body) + "\n"
