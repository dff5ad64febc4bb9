# SPICE netlist walker

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from wcd.expr import Scope, WcdError, parse_number

KIT_PREFIX = "sky130_fd_pr__"
KIT_SIZES = {"w", "l", "mult", "m", "nf"}


@dataclass
class Statement:
    text: str
    origin: str


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    params: list
    origin: str


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: list
    params: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    origin: str = ""


@dataclass
class Device:
    path: str
    model: str
    params: dict
    origin: str


def join_lines(lines, origin, skip_title=False):
    """Logical statements of a SPICE text, with comments and control blocks removed."""
    statements = []
    in_control = False
    start = 1 if skip_title else 0
    for number, raw in enumerate(lines[start:], start=start + 1):
        line = raw.rstrip("\n")
        stripped = line.strip()
        lower = stripped.lower()

        # skip the control block
        if in_control:
            if lower.startswith(".endc"):
                in_control = False
            continue
        if lower.startswith(".control"):
            in_control = True
            continue

        # drop comments
        if not stripped or stripped.startswith("*") or stripped.startswith("//"):
            continue
        line = strip_inline_comment(line)
        if not line.strip():
            continue

        if line.lstrip().startswith("+"):
            if not statements:
                raise WcdError(f"{origin}:{number}: continuation line with nothing to continue")
            statements[-1].text += " " + line.lstrip()[1:]
        else:
            statements.append(Statement(line.strip(), f"{origin}:{number}"))
    if in_control:
        raise WcdError(f"{origin}: .control block has no .endc")
    return statements


def strip_inline_comment(line):
    depth = 0
    for index, char in enumerate(line):
        if char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif depth == 0 and char == ";":
            return line[:index]
        elif depth == 0 and char == "$" and index > 0 and line[index - 1].isspace():
            if index + 1 == len(line) or line[index + 1].isspace():
                return line[:index]
    return line


def split_assignments(text):
    """Split 'a b c k1=v1 k2 = {v 2}' into the positional part and the assignments."""
    equals = []
    depth = 0
    quote = None
    for index, char in enumerate(text):
        if quote:
            if char == quote:
                quote = None
            continue
        if char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif char == "=" and depth == 0:
            before = text[index - 1] if index else ""
            after = text[index + 1] if index + 1 < len(text) else ""
            if before in "<>!=" or after == "=":
                continue
            equals.append(index)

    names = []
    for position in equals:
        end = position
        while end > 0 and text[end - 1].isspace():
            end -= 1
        begin = end
        while begin > 0 and (text[begin - 1].isalnum() or text[begin - 1] == "_"):
            begin -= 1
        if begin == end:
            raise WcdError(f"assignment without a name in '{text}'")
        names.append((begin, end, position))

    positional = text[: names[0][0]] if names else text
    assignments = []
    for index, (begin, end, position) in enumerate(names):
        stop = names[index + 1][0] if index + 1 < len(names) else len(text)
        value = text[position + 1: stop].strip()
        if not value:
            raise WcdError(f"assignment '{text[begin:end]}' has no value in '{text}'")
        assignments.append((text[begin:end].lower(), value))
    return positional, assignments


class Netlist:
    """Subcircuits, global parameters and top-level instances of a deck."""

    def __init__(self, root, pdk_root):
        self.root = Path(root).resolve()
        self.pdk_root = Path(pdk_root).resolve() if pdk_root else None
        self.subckts = {}
        self.globals = Scope(label="global")
        self.instances = []
        self.files = []

    def is_kit_file(self, path):
        if self.pdk_root is None:
            return False
        try:
            Path(path).resolve().relative_to(self.pdk_root)
            return True
        except ValueError:
            return False

    def resolve_include(self, text, base, origin):
        path = text.strip().strip("'\"").replace("$ROOT", str(self.root))
        path = os.path.expandvars(path)
        candidate = Path(path)
        if not candidate.is_absolute():
            for folder in (Path(base).parent, self.root):
                if (folder / candidate).exists():
                    candidate = folder / candidate
                    break
        if not candidate.exists():
            raise WcdError(f"{origin}: included file '{text.strip()}' not found")
        return candidate.resolve()

    def read(self, path, deck=False):
        """Add the definitions of a file (a deck skips its title line)."""
        path = Path(path).resolve()
        if path in self.files:
            return
        self.files.append(path)
        try:
            lines = path.read_text().splitlines()
        except OSError as error:
            raise WcdError(f"cannot read {path}: {error}") from error
        self.parse(join_lines(lines, str(path), skip_title=deck), path)

    def parse(self, statements, path):
        stack = []
        for statement in statements:
            text = statement.text
            lower = text.lower()
            keyword = lower.split()[0]

            if keyword in (".include", ".inc"):
                target = self.resolve_include(text.split(None, 1)[1], path, statement.origin)
                if not self.is_kit_file(target):
                    self.read(target)
            elif keyword == ".lib":
                arguments = text.split()[1:]
                if not arguments or not self.is_kit_file(
                        self.resolve_include(arguments[0], path, statement.origin)):
                    raise WcdError(f"{statement.origin}: only the kit may be read with .lib")
            elif keyword == ".end":
                break
            elif keyword == ".subckt":
                stack.append(self.parse_subckt(text, statement.origin))
            elif keyword == ".ends":
                if not stack:
                    raise WcdError(f"{statement.origin}: .ends without .subckt")
                definition = stack.pop()
                if definition.name in self.subckts:
                    raise WcdError(
                        f"{statement.origin}: subcircuit '{definition.name}' is defined twice "
                        f"(also at {self.subckts[definition.name].origin})")
                self.subckts[definition.name] = definition
            elif keyword == ".param":
                _, assignments = split_assignments(text[len(".param"):])
                for name, value in assignments:
                    if stack:
                        stack[-1].params.append((name, value))
                    else:
                        self.globals.define(name, value)
            elif keyword.startswith("x"):
                instance = self.parse_instance(text, statement.origin)
                if stack:
                    stack[-1].instances.append(instance)
                else:
                    self.instances.append(instance)
        if stack:
            raise WcdError(f"{path}: subcircuit '{stack[-1].name}' has no .ends")

    @staticmethod
    def parse_subckt(text, origin):
        positional, assignments = split_assignments(text)
        words = [word for word in positional.lower().split() if word != "params:"]
        if len(words) < 2:
            raise WcdError(f"{origin}: .subckt without a name")
        return Subckt(words[1], words[2:], assignments, origin=origin)

    @staticmethod
    def parse_instance(text, origin):
        positional, assignments = split_assignments(text)
        words = [word for word in positional.lower().split() if word != "params:"]
        if len(words) < 2:
            raise WcdError(f"{origin}: instance '{text}' names no subcircuit")
        return Instance(words[0], words[1:-1], words[-1], assignments, origin)

    def walk(self):
        """Every kit device of the flattened circuit, with its evaluated parameters."""
        devices = []
        self._walk(self.instances, "", self.globals, [], devices)
        return devices

    def _walk(self, instances, prefix, scope, stack, devices):
        for instance in instances:
            path = prefix + instance.name

            # Evaluate only the sizes of a kit device, so that junction
            # expressions the walker cannot read do not stop it.
            wanted = KIT_SIZES if instance.subckt.startswith(KIT_PREFIX) else None
            values = {name: evaluate_value(value, scope, instance.origin)
                      for name, value in instance.params if wanted is None or name in wanted}

            if instance.subckt in self.subckts:
                definition = self.subckts[instance.subckt]
                if "m" in values:
                    raise WcdError(
                        f"{instance.origin}: m= on the project's subcircuit instance {path} "
                        "can be dropped by ngspice; repeat the instance instead")
                if instance.subckt in stack:
                    raise WcdError(f"{instance.origin}: subcircuit '{instance.subckt}' contains itself")
                inner = Scope(parent=scope, label=f"{path} ({instance.subckt})")
                for name, value in definition.defaults:
                    inner.define(name, value)
                for name, value in definition.params:
                    inner.define(name, value)
                for name, value in values.items():
                    inner.set_value(name, value)
                self._walk(definition.instances, path + ".", inner,
                           stack + [instance.subckt], devices)
            elif instance.subckt.startswith(KIT_PREFIX):
                devices.append(Device(path, instance.subckt, values, instance.origin))
            else:
                raise WcdError(f"{instance.origin}: subcircuit '{instance.subckt}' of {path} "
                               "is not defined")


def evaluate_value(text, scope, origin):
    number = parse_number(text)
    if number is not None:
        return number
    try:
        return scope.evaluate(text)
    except WcdError as error:
        raise WcdError(f"{origin}: {error}") from error


def subckt_names(path):
    """Names of the subcircuits that a file defines, lower case."""
    names = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.IGNORECASE)
        if match:
            names.append(match.group(1).lower())
    return names


def load_bench(bench, cells, root, pdk_root):
    """Read a bench and the cell files that define what it leaves undefined.

    cells is a list of candidate files; only those that define a subcircuit
    the bench needs (directly or through another cell) are kept, in order.
    """
    netlist = Netlist(root, pdk_root)
    netlist.read(bench, deck=True)

    owners = {}
    for path in cells:
        for name in subckt_names(path):
            if name in owners and owners[name] != path:
                raise WcdError(f"subcircuit '{name}' is defined in both {owners[name]} and {path}")
            owners[name] = path

    used = []
    while True:
        missing = sorted(missing_subckts(netlist))
        if not missing:
            break
        added = False
        for name in missing:
            owner = owners.get(name)
            if owner is None:
                raise WcdError(f"subcircuit '{name}' is not defined in the bench or any cell file")
            if Path(owner).resolve() not in netlist.files:
                netlist.read(owner)
                used.append(Path(owner).resolve())
                added = True
        if not added:
            raise WcdError(f"cell files leave subcircuits undefined: {', '.join(missing)}")
    return netlist, used


def missing_subckts(netlist):
    names = set()
    pending = list(netlist.instances)
    for definition in netlist.subckts.values():
        pending.extend(definition.instances)
    for instance in pending:
        if instance.subckt not in netlist.subckts and not instance.subckt.startswith(KIT_PREFIX):
            names.add(instance.subckt)
    return names
