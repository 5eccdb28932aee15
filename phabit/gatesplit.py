# ---------------------------------------------------------------------------
# gatesplit.py   series gate sources in an extracted netlist
# ---------------------------------------------------------------------------
import re

MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos$", re.IGNORECASE)


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _find_subckt(lines, cell):
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if start is None and keyword == ".subckt" and len(fields) > 1:
            if cell is None or fields[1].lower() == cell.lower():
                start = number
        elif start is not None and keyword == ".ends":
            return start, number
    if start is None:
        what = "no .subckt" if cell is None else f"no .subckt {cell}"
        raise ValueError(f"netlist has {what}")
    raise ValueError(f"netlist has no .ends for .subckt {lines[start].split()[1]}")


def _on_net(node, net):
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def _mos_nodes(line):
    # nodes and model before the first parameter
    fields = line.split()
    positional = []
    for field in fields[1:]:
        if "=" in field:
            break
        positional.append(field)
    if not positional:
        raise ValueError(f"cannot parse device line: {line.strip()}")
    model = positional[-1]
    if not MOS_MODEL.match(model):
        if fields[0][0] in "Mm":
            raise ValueError(f"cannot parse device line, unknown model {model}: {line.strip()}")
        return None
    if len(positional) != 5:
        raise ValueError(
            f"cannot parse device line, {model} needs 4 nodes, found "
            f"{len(positional) - 1}: {line.strip()}")
    return fields, positional[:4]


def _subckt_nodes(lines):
    nodes = set(lines[0].split()[2:])
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0][0].isalpha():
            nodes.update(field for field in fields[1:] if "=" not in field)
    return {node.lower() for node in nodes}


# ---------------------------------------------------------------------------
# gate splitting
# ---------------------------------------------------------------------------
def split_gates(text, net, node_prefix, source_prefix, polarity, control="VN", cell=None):
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be 1 or -1, got {polarity!r}")
    lines = _logical_lines(text)
    start, end = _find_subckt(lines, cell)
    body = lines[start:end]
    taken = _subckt_nodes(body)
    elements = {line.split()[0].lower() for line in body[1:] if line.split()}

    # rewire gates on the net
    pieces = {}
    for number in range(start + 1, end):
        line = lines[number]
        if not line or line[0] not in "XxMm":
            continue
        parsed = _mos_nodes(line)
        if parsed is None:
            continue
        fields, nodes = parsed
        gate = nodes[1]
        if not _on_net(gate, net):
            continue
        if gate not in pieces:
            new = f"{node_prefix}{len(pieces)}"
            if new.lower() in taken or _on_net(new, net):
                raise ValueError(f"new node {new} clashes with a node of the netlist")
            pieces[gate] = new
        fields[2] = pieces[gate]
        lines[number] = " ".join(fields)

    name = lines[start].split()[1]
    if not pieces:
        raise ValueError(f"no device gate of .subckt {name} is on net {net}")

    # The series sources are VCVS of gain +1 or -1 on one control node, since
    # ngspice cannot sweep a .param in .dc and one swept source moves them all.
    sources = []
    for index, (gate, new) in enumerate(pieces.items()):
        source = f"E{source_prefix}{index}"
        if source.lower() in elements:
            raise ValueError(f"new source {source} clashes with a device of the netlist")
        sources.append(f"{source} {new} {gate} {control} 0 {polarity}")
    lines[end:end] = sources
    return "\n".join(lines) + "\n"


def noise_cell(text, cell="bitcell", name="bitcell_noise", q="Q", qb="QB", control="VN"):
    # Polarities suit the state with Q low. The state with Q high is pushed
    # by driving the control port negative.
    lines = _logical_lines(text)
    start, _ = _find_subckt(lines, cell)
    fields = lines[start].split()
    ports = [port.lower() for port in fields[2:] if "=" not in port]
    for port in (q, qb):
        if port.lower() not in ports:
            raise ValueError(f".subckt {cell} has no port {port}")
    if control.lower() in ports:
        raise ValueError(f".subckt {cell} already has a port {control}")
    fields[1] = name
    fields.insert(2 + len(ports), control)
    lines[start] = " ".join(fields)

    text = "\n".join(lines) + "\n"
    text = split_gates(text, q, "noise_q", "noise_q", 1, control, name)
    return split_gates(text, qb, "noise_qb", "noise_qb", -1, control, name)
