"""Counts printed by the logic benches."""
import re


class LogicError(Exception):
    """A logic bench printed no count, a garbled one or more than one."""


def read_count(text, name):
    """The one 'name = N' line of a bench's output, N a whole number of at least 0."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if len(values) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def sdf_for_icarus(text):
    """OpenSTA's SDF with the typical value in every triple, for Icarus.

    Icarus takes the middle of a triple, which OpenSTA leaves empty. It cannot place the top
    cell's interconnect delays on ports (zero without parasitics anyway) nor find an instance
    with an escaped name (sar_core's DATA latches), so those cells are dropped and run
    without delay.
    """
    if not text.lstrip().startswith("(DELAYFILE"):
        raise LogicError("not an SDF file")
    kept = []
    depth = 0
    cell = []
    for line in text.splitlines():
        opened = line.count("(") - line.count(")")
        if depth == 1 and line.strip().startswith("(CELL"):
            cell = [line]
        elif cell:
            cell.append(line)
        else:
            kept.append(line)
        depth += opened
        if cell and depth == 1:
            if not any(entry.strip() == "(INSTANCE)" or "\\" in entry for entry in cell):
                kept.extend(cell)
            cell = []
    if depth != 0:
        raise LogicError("unbalanced parentheses in the SDF file")
    triple = re.compile(r"\((-?[0-9.]+)::(-?[0-9.]+)\)")
    body = "\n".join(kept)
    body = triple.sub(lambda match: "({0}:{0}:{0})".format(match.group(2)), body)
    return re.sub(r"(VOLTAGE|TEMPERATURE) (-?[0-9.]+)::(-?[0-9.]+)\)",
                  lambda match: f"{match.group(1)} {match.group(3)}:{match.group(3)}:{match.group(3)})",
                  body) + "\n"
