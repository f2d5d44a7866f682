import re


def statements(path):
    """Lower-case SPICE statements of a file, with continuations joined and comments dropped."""
    joined = []
    with open(path) as handle:
        for raw in handle:
            line = re.split(r"[;$]", raw.rstrip("\n"), maxsplit=1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    raise ValueError(f"{path}: continuation before any statement")
                joined[-1] += " " + line[1:].strip()
            else:
                joined.append(line)
    return [line.lower().split() for line in joined]


def subckt(path, name):
    """Ports and instance lines of subcircuit `name` in a SPICE file."""
    name = name.lower()
    ports = None
    body = []
    for words in statements(path):
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            if ports is not None:
                raise ValueError(f"{path}: subcircuit {name} defined twice")
            ports = words[2:]
            body = []
            inside = True
            continue
        if ports is not None and inside:
            if words[0] == ".ends":
                inside = False
            elif words[0].startswith("."):
                raise ValueError(f"{path}: {words[0]} inside subcircuit {name}")
            else:
                body.append(words)
    if ports is None:
        raise ValueError(f"{path}: no subcircuit {name}")
    if inside:
        raise ValueError(f"{path}: subcircuit {name} has no .ends")
    return ports, body


def break_differences(original, probed, net, sides):
    """Differences between a subcircuit and its copy broken at `net` into the nets `sides`.

    The copy's ports are the original's and the sides. Mapping each side back onto `net`
    must give the original's instances, each side must be used, and `net` itself must be gone.
    """
    ports, body = original
    probed_ports, probed_body = probed
    differences = []
    if probed_ports != ports + list(sides):
        differences.append(f"ports {' '.join(probed_ports)} are not {' '.join(ports + list(sides))}")
    used = {word for words in probed_body for word in words[1:]}
    for side in sides:
        if side not in used:
            differences.append(f"side {side} of the break is not connected")
    if net in used:
        differences.append(f"net {net} is still connected in the copy")
    mapped = {words[0]: [net if word in sides else word for word in words] for words in probed_body}
    instances = {words[0]: words for words in body}
    if len(mapped) != len(probed_body) or len(instances) != len(body):
        differences.append("an instance name repeats")
    for name in sorted(set(instances) | set(mapped)):
        if name not in mapped:
            differences.append(f"{name} is missing from the copy")
        elif name not in instances:
            differences.append(f"{name} is only in the copy")
        elif mapped[name] != instances[name]:
            differences.append(f"{name} reads '{' '.join(mapped[name])}' in the copy, '{' '.join(instances[name])}' in the original")
    return differences
