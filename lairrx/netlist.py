# =============================================================================
# netlist.py    circuit hierarchy reader for the lane decks
# =============================================================================
from dataclasses import dataclass, field
from pathlib import Path

from lairrx.spice import ROOT, SpiceError

CIRCUITS = ROOT / "circuits"
PARAMETERS = ("vdd", "vdd_cmos")


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    defaults: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise SpiceError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits of a netlist text, by lower-case name."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            defaults = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
            current = Subcircuit(words[1].lower(), ports, defaults=defaults)
            subcircuits[current.name] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            current.instances.append(Instance(keyword, [n.lower() for n in nodes[:-1]],
                                              nodes[-1].lower(), params))
    return subcircuits


def read_circuits(folder=CIRCUITS):
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        subcircuits.update(parse(path.read_text()))
    if not subcircuits:
        raise SpiceError(f"no subcircuit found in {folder}")
    return subcircuits


# -----------------------------------------------------------------------------
# Hierarchy
# -----------------------------------------------------------------------------
def walk(subcircuits, top, path, nets):
    """Every instance below top as (hierarchical path, instance, its nets as flattened names).

    nets maps each port of top to the flattened name of the net it is tied to.
    """
    for instance in subcircuits[top].instances:
        names = [nets.get(net, f"{path}.{net}") for net in instance.nets]
        inner = f"{path}.{instance.name}"
        yield inner, instance, names
        if instance.cell in subcircuits:
            child = subcircuits[instance.cell]
            if len(child.ports) != len(names):
                raise SpiceError(f"{inner} ties {len(names)} nets to the {len(child.ports)} ports "
                                 f"of {instance.cell}")
            yield from walk(subcircuits, instance.cell, inner, dict(zip(child.ports, names)))


def kit_devices(subcircuits, top, path, nets, values=None):
    """Every kit device below top as (hierarchical path, instance, flattened nets, parameters).

    A parameter written {name} takes its value from the instances above, or
    from the subcircuit's default.
    """
    values = values or {}
    for instance in subcircuits[top].instances:
        names = [nets.get(net, f"{path}.{net}") for net in instance.nets]
        params = {key: _resolve(value, values, instance) for key, value in instance.params.items()}
        inner = f"{path}.{instance.name}"
        if instance.cell not in subcircuits:
            yield inner, instance, names, params
            continue
        child = subcircuits[instance.cell]
        if len(child.ports) != len(names):
            raise SpiceError(f"{inner} ties {len(names)} nets to the {len(child.ports)} ports "
                             f"of {instance.cell}")
        yield from kit_devices(subcircuits, instance.cell, inner, dict(zip(child.ports, names)),
                               {**child.defaults, **params})


def _resolve(value, values, instance):
    """A parameter's value, where {name} or a product such as {4*name} is worked out."""
    if not (value.startswith("{") and value.endswith("}")):
        return value
    factors = [factor.strip() for factor in value[1:-1].split("*")]
    if len(factors) == 1 and factors[0] in values:
        return values[factors[0]]
    product = 1.0
    for factor in factors:
        if factor in values:
            factor = values[factor]
        elif not factor or factor[0].isalpha() or factor[0] == "_":
            raise SpiceError(f"{instance.name} takes {value}, which no instance above sets")
        try:
            product *= float(factor)
        except ValueError:
            raise SpiceError(f"{instance.name} takes {value}, which is not a plain product") from None
    return f"{product:g}"


def pins(subcircuits, top, path, nets, cells, port):
    """Flattened net on `port` of every instance of the given cells below top."""
    return [names[subcircuits[instance.cell].ports.index(port)]
            for _, instance, names in walk(subcircuits, top, path, nets)
            if instance.cell in cells]


def diode_loads(subcircuits, top, net):
    """Diode-connected kit devices that the blocks of top hang on net, as (block, device).

    A block's bias input is a diode-connected MOS on its IB pin, so these are
    the DC loads that a current copy on that net sees.
    """
    loads = []
    for instance in subcircuits[top].instances:
        if net not in instance.nets or instance.cell not in subcircuits:
            continue
        child = subcircuits[instance.cell]
        port = child.ports[instance.nets.index(net)]
        loads += [(instance.cell, device) for device in child.instances
                  if device.cell not in subcircuits and device.nets[:2] == [port, port]]
    return loads


# -----------------------------------------------------------------------------
# Net names
# -----------------------------------------------------------------------------
def check_net_names(lines, parameters=PARAMETERS):
    """Refuse a deck whose element lines name a net after a parameter.

    ngspice 45 turns such a net on a long subcircuit line into a literal node
    like {vdd} that nothing drives.
    """
    control = False
    for line in logical_lines("\n".join(lines)):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        if control or keyword.startswith("."):
            continue
        for word in words[1:]:
            if word.lower() in parameters:
                raise SpiceError(f"net {word} is named after the parameter {word.lower()}: {line[:60]}")
    return lines
