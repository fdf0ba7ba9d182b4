# ----------------------------------------------------------------------------
# netlist.py    loop breaks and probe ports in a cell netlist
# ----------------------------------------------------------------------------
import re


class NetlistError(ValueError):
    """A netlist that a bench cannot cut or probe as asked."""


def _is_mos(words):
    """An instance line of a kit MOS device: X or M, four nodes, then the model."""
    return len(words) > 5 and words[0][0] in "XxMm" and "fet" in words[5].lower()


def _subckt_span(lines, cell):
    head = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.I)
    start = next((index for index, line in enumerate(lines) if head.match(line)), None)
    if start is None:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f".subckt {cell} has no .ends")
    return start, end


def break_gates(netlist, cell, net, load, ports=()):
    """Move every MOS gate on net to a new net load inside cell, and bring load, net and the
    extra ports out as ports of cell, in that order after its own.

    A loop through the gates on net is then open between net (the driving side) and load
    (the gates), for a probe placed outside the cell.
    """
    lines = netlist.splitlines()
    start, end = _subckt_span(lines, cell)
    moved = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if _is_mos(words) and words[2].lower() == net.lower():
            words[2] = load
            lines[index] = " ".join(words)
            moved += 1
    if moved == 0:
        raise NetlistError(f"no MOS gate on net {net} in {cell}")
    return add_ports("\n".join(lines) + "\n", cell, (load, net, *ports), known=(load,)), moved


def add_ports(netlist, cell, ports, known=()):
    """Bring inner nets of cell out as ports, in that order after its own. Every net must be
    in the cell already, but for those named in known."""
    lines = netlist.splitlines()
    start, end = _subckt_span(lines, cell)
    inside = {word.lower() for line in lines[start:end] for word in line.split()[1:]}
    for port in ports:
        if port.lower() not in inside and port not in known:
            raise NetlistError(f"net {port} is not in {cell}")
    header = start
    while header + 1 < end and lines[header + 1].startswith("+"):
        header += 1
    lines[header] = " ".join([lines[header], *ports])
    return "\n".join(lines) + "\n"
