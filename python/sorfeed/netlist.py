# ----------------------------------------------------------------------------
# netlist.py    SPICE subcircuits, devices found by their nets
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, replace

from .errors import MeasurementError

EQUALS = re.compile(r"\s*=\s*")

# characters that a SPICE node name may hold besides letters and digits
NAME_MARKS = r"\w!#$.:/\[\]<>"

# ngspice ties both names to the global ground, in a subcircuit as well
GROUNDS = ("0", "gnd")

# node pins of the elements that a schematic or an extraction holds, where
# their count is fixed; X, Q and others take every plain word up to the model
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}

# The extraction gives floating metal a DC path of 1e15 ohm to node 0. A
# resistor this large carries nothing and may stay on the global ground.
LEAK_OHMS = 1e12
OHMS      = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?(?:ohms?)?", re.IGNORECASE)
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


@dataclass(frozen=True)
class Instance:
    """One X line of a subcircuit; names and nets are lower case."""

    name: str
    pins: tuple
    model: str
    params: dict
    first: int
    last: int


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    instances: tuple


# ---- Reader ----------------------------------------------------------------

def _logical_lines(text):
    """(first, last, words) of each statement, continuations joined."""
    found = []
    for index, raw in enumerate(text.split("\n")):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise MeasurementError(f"line {index + 1}: continuation before any statement")
            first, _, words = found[-1]
            found[-1] = (first, index, words + EQUALS.sub("=", line[1:]).split())
            continue
        found.append((index, index, EQUALS.sub("=", line).split()))
    return found


def _instance(first, last, words):
    # pins run up to the model, the last word without '='
    plain = [k for k, word in enumerate(words) if "=" not in word]
    if len(plain) < 3:
        raise MeasurementError(f"line {first + 1}: instance {words[0]} has no pins or no model")
    model_at = plain[-1]
    params = {}
    for word in words[model_at + 1:]:
        key, _, value = word.partition("=")
        params[key.lower()] = value
    return Instance(words[0].lower(), tuple(word.lower() for word in words[1:model_at]),
                    words[model_at].lower(), params, first, last)


def read_subcircuits(text):
    """{name: Subcircuit} of every .subckt in text, nested ones refused."""
    found, current, ports, instances = {}, None, (), []
    for first, last, words in _logical_lines(text):
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MeasurementError(f"line {first + 1}: .subckt inside {current}")
            if len(words) < 2:
                raise MeasurementError(f"line {first + 1}: .subckt without a name")
            current = words[1].lower()
            ports = tuple(word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:")
            instances = []
        elif head == ".ends":
            if current is None:
                raise MeasurementError(f"line {first + 1}: .ends outside a subcircuit")
            if current in found:
                raise MeasurementError(f"subcircuit {current} is defined twice")
            found[current] = Subcircuit(current, ports, tuple(instances))
            current = None
        elif current is not None and head.startswith("x"):
            instances.append(_instance(first, last, words))
    if current is not None:
        raise MeasurementError(f"subcircuit {current} has no .ends")
    return found


def subcircuit(subcircuits, name):
    try:
        return subcircuits[name.lower()]
    except KeyError:
        raise MeasurementError(f"no subcircuit {name}; there are {', '.join(sorted(subcircuits)) or 'none'}") from None


# ---- Devices by nets -------------------------------------------------------

def find_devices(block, model, nets, ordered):
    """Every instance of model in block whose first pins sit on nets, at
    least one.

    ordered compares pin by pin (an HBT's collector, base, emitter);
    otherwise the pins may come in either order (a resistor's two ends),
    because an extraction may write them either way round.
    """
    wanted = tuple(net.lower() for net in nets)
    matches = []
    for instance in block.instances:
        if instance.model != model.lower() or len(instance.pins) < len(wanted):
            continue
        pins = instance.pins[:len(wanted)]
        if pins == wanted if ordered else sorted(pins) == sorted(wanted):
            matches.append(instance)
    if not matches:
        raise MeasurementError(f"no {model} on {', '.join(wanted)} in {block.name}")
    return matches


def find_device(block, model, nets, ordered):
    """The one instance of model in block whose first pins sit on nets."""
    matches = find_devices(block, model, nets, ordered)
    if len(matches) > 1:
        raise MeasurementError(f"{len(matches)} devices {model} on {', '.join(net.lower() for net in nets)} "
                               f"in {block.name}: {', '.join(m.name for m in matches)}")
    return matches[0]


def instance_of(block, model):
    """The one instance of subcircuit model inside block."""
    matches = [instance for instance in block.instances if instance.model == model.lower()]
    if len(matches) != 1:
        raise MeasurementError(f"{block.name} holds {len(matches)} instances of {model}, expected 1")
    return matches[0]


# ---- Edits -----------------------------------------------------------------

def _rewrite(text, instance, words):
    lines = text.split("\n")
    lines[instance.first:instance.last + 1] = [" ".join(words)]
    return "\n".join(lines)


def instance_words(instance):
    """The words of an instance line: name, pins, model, key=value."""
    return [instance.name, *instance.pins, instance.model,
            *(f"{key}={value}" for key, value in instance.params.items())]


def cut_pin(text, instance, net, suffix="_loopcut"):
    """Move the one pin of instance on net to a new node; return (text, node)."""
    at = [k for k, pin in enumerate(instance.pins) if pin == net.lower()]
    if len(at) != 1:
        raise MeasurementError(f"{instance.name} has {len(at)} pins on {net}, expected 1")
    words = instance_words(instance)
    cut = f"{net.lower()}{suffix}"
    words[1 + at[0]] = cut
    return _rewrite(text, instance, words), cut


def set_parameter(text, instance, key, value):
    """Give instance the parameter key=value, replacing any it had."""
    changed = replace(instance, params={**instance.params, key.lower(): value})
    return _rewrite(text, instance, instance_words(changed))


# ---- Net renames -----------------------------------------------------------

def rename_net(text, old, new):
    """Rename every whole-word net old to new; return (text, count).

    A word is whole where no other name character touches it, so gnd2,
    vgnd, x1_gnd and x1.gnd stay as they are. Case is ignored, as ngspice
    ignores it.
    """
    if not re.fullmatch(r"\w+", old) or not re.fullmatch(r"\w+", new):
        raise MeasurementError(f"cannot rename {old!r} to {new!r}: both must be plain names")
    word = re.compile(rf"(?<![{NAME_MARKS}]){re.escape(old)}(?![{NAME_MARKS}])", re.IGNORECASE)
    if re.search(rf"(?<![{NAME_MARKS}]){re.escape(new)}(?![{NAME_MARKS}])", text, re.IGNORECASE):
        raise MeasurementError(f"the netlist already holds a net {new}")
    return word.subn(new, text)


def _nodes(words):
    kind = words[0][0].lower()
    if kind in NODE_COUNT:
        return words[1:1 + NODE_COUNT[kind]]
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return plain[:-1]


def _leak(words):
    if words[0][0].lower() != "r" or len(words) < 4:
        return False
    match = OHMS.fullmatch(words[3])
    if not match:
        return False
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0) >= LEAK_OHMS


def grounded_elements(text):
    """Names of the elements inside subcircuits with a pin on a global ground,
    leaks of a teraohm or more left out."""
    found, inside = [], False
    for _, _, words in _logical_lines(text):
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and not head.startswith(".") and not _leak(words):
            if any(node.lower() in GROUNDS for node in _nodes(words)):
                found.append(head)
    return found
