# SKY130 corners and local mismatch parameters

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from wcd.expr import Scope, WcdError
from wcd.netlist import join_lines, split_assignments

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
HIGH_PO = "sky130_fd_pr__res_high_po"
XHIGH_PO = "sky130_fd_pr__res_xhigh_po"
MIM_CAP = "sky130_fd_pr__cap_mim_m3_1"

# Write the header switches as signoff does. The mismatch switch is raised
# only to evaluate sigmas.
SWITCHES = [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
            ("process_mc_factor", 1), ("mismatch_factor", 1)]


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    params: dict = field(default_factory=dict)

    def describe(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        if self.res != "nom" or self.cap != "nom":
            text += f", res {self.res}, cap {self.cap}"
        return text


@dataclass
class Parameter:
    name: str
    path: str
    device: str
    quantity: str
    sigma: float
    unit: str
    targets: list
    geometry: dict


def load_corners(limits_path, names):
    """Corners named on the command line, from the locked limits file."""
    if not names:
        raise WcdError("no corner given")
    try:
        data = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WcdError(f"cannot read corners from {limits_path}: {error}") from error
    table = {}
    for entry in data.get("corner", []):
        table[entry["name"]] = Corner(
            entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
            entry.get("res", "nom"), entry.get("cap", "nom"), dict(entry.get("params", {})))
    if len(set(names)) != len(names):
        raise WcdError(f"a corner is named twice in {', '.join(names)}")
    corners = []
    for name in names:
        if name not in table:
            raise WcdError(f"corner '{name}' is not in {limits_path} "
                           f"(known: {', '.join(table) or 'none'})")
        corners.append(table[name])
    return corners


class Kit:
    def __init__(self, pdk_root):
        if not pdk_root:
            raise WcdError("PDK_ROOT is not set")
        self.base = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
        self.continuous = self.base / "continuous"
        if not self.continuous.is_dir():
            raise WcdError(f"kit models not found under {self.continuous}")
        self.subckt_cache = {}
        self.scope_cache = {}

    def file(self, *parts):
        path = self.base.joinpath(*parts)
        if not path.exists():
            raise WcdError(f"kit file {path} not found")
        return path

    def header(self, corner):
        """Model lines for one corner, the same as signoff writes them."""
        level = {"nom": "nom", "high": "high", "low": "low"}
        rescap = {"nom": "typical", "high": "high", "low": "low"}
        for value in (corner.res, corner.cap):
            if value not in level:
                raise WcdError(f"corner {corner.name}: unknown passive level '{value}'")
        stem = f"res_{rescap[corner.res]}__cap_{rescap[corner.cap]}"
        files = [
            self.file("continuous", f"parameters_fet_{corner.process}.spice"),
            self.file("continuous", f"parameters_res_{level[corner.res]}.spice"),
            self.file("continuous", f"parameters_cap_{level[corner.cap]}.spice"),
            self.file("continuous", "models_global.spice"),
            self.file("continuous", "models_fet.spice"),
            self.file("continuous", "models_bjt.spice"),
            self.file("continuous", "models_diodes.spice"),
            self.file("continuous", "models_resistors.spice"),
            self.file("continuous", "models_capacitors.spice"),
            self.file("corners", f"{corner.process}.spice"),
            self.file("corners", corner.process, "specialized_cells.spice"),
            self.file("rescap", f"{stem}.spice"),
            self.file("rescap", f"{stem}__lin.spice"),
        ]
        lines = [f"* run at {corner.describe()}"]
        lines += [f".param {name}={value}" for name, value in SWITCHES]
        lines += [f".include {path}" for path in files]
        lines += [".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
        lines += [f".param {name}={value}" for name, value in corner.params.items()]
        return lines

    def corner_scope(self, corner):
        """Kit parameters of a corner with the mismatch switch on."""
        if corner.name in self.scope_cache:
            return self.scope_cache[corner.name]
        scope = Scope(label=f"kit at {corner.name}")
        for path in (self.file("continuous", f"parameters_fet_{corner.process}.spice"),
                     self.file("continuous", f"parameters_res_{corner.res}.spice"),
                     self.file("continuous", f"parameters_cap_{corner.cap}.spice"),
                     self.file("continuous", "models_global.spice")):
            for statement in join_lines(path.read_text().splitlines(), str(path)):
                if statement.text.lower().startswith(".param"):
                    _, assignments = split_assignments(statement.text[len(".param"):])
                    for name, value in assignments:
                        scope.define(name, value)
        for name, value in SWITCHES:
            scope.set_value(name, value)
        scope.set_value("MC_MM_SWITCH", 1)
        self.scope_cache[corner.name] = scope
        return scope

    def subckt(self, filename, name):
        """Parameters, model cards and element lines of one kit subcircuit."""
        key = (filename, name)
        if key in self.subckt_cache:
            return self.subckt_cache[key]
        path = self.file("continuous", filename)
        lines = path.read_text().splitlines()
        start = None
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
                start = index
                break
        if start is None:
            raise WcdError(f"kit subcircuit {name} not found in {path}")
        end = next((index for index in range(start, len(lines))
                    if lines[index].strip().lower().startswith(".ends")), None)
        if end is None:
            raise WcdError(f"kit subcircuit {name} in {path} has no .ends")

        block = {"defaults": [], "params": [], "models": {}, "elements": {}}
        for statement in join_lines(lines[start:end], str(path)):
            text = statement.text
            keyword = text.split()[0].lower()
            positional, assignments = split_assignments(text)
            if keyword == ".subckt":
                block["defaults"] = assignments
            elif keyword == ".param":
                block["params"] += split_assignments(text[len(".param"):])[1]
            elif keyword == ".model":
                block["models"][positional.split()[1].lower()] = dict(assignments)
            elif not keyword.startswith("."):
                block["elements"][keyword] = (positional.lower(), dict(assignments))
        self.subckt_cache[key] = block
        return block

    def kit_value(self, corner, filename, model, target, params, draw):
        """Evaluate one kit expression for one instance, with every draw at draw sigma."""
        block = self.subckt(filename, model)
        scope = Scope(parent=self.corner_scope(corner), label=f"{model} at {corner.name}",
                      draw=draw)
        for name, value in block["defaults"]:
            scope.define(name, value)
        for name, value in block["params"]:
            scope.define(name, value)
        for name, value in params.items():
            scope.set_value(name, value)

        kind, owner, key = target
        if kind == "param":
            expression = next((value for name, value in reversed(block["params"])
                               if name == key), None)
        elif kind == "model":
            expression = block["models"].get(owner, {}).get(key)
        else:
            expression = block["elements"].get(owner, ("", {}))[1].get(key)
        if expression is None:
            raise WcdError(f"kit subcircuit {model} has no {kind} {owner or ''} {key}")
        return scope.evaluate(expression)

    def sigma(self, corner, filename, model, target, params, relative):
        """Change of a kit expression for one sigma of its local mismatch draw."""
        values = [self.kit_value(corner, filename, model, target, params, draw)
                  for draw in (0.0, 1.0, 2.0)]
        step = values[1] - values[0]
        if abs((values[2] - values[0]) - 2 * step) > 1e-9 * max(abs(step), 1e-30):
            raise WcdError(f"mismatch term of {model} {target[2]} is not linear in its draw")
        if step == 0:
            raise WcdError(f"{model} {target[2]} has no local mismatch term")
        if relative:
            if values[0] == 0:
                raise WcdError(f"{model} {target[2]} is zero at nominal")
            return step / values[0]
        return step

    def parameters(self, device, corner):
        """Mismatch parameters of one kit device, each with its sigma and alter targets."""
        params = device.params
        for key in ("w", "l"):
            if key in params and params[key] < 0.01:
                raise WcdError(f"{device.origin}: {device.path} has {key}={params[key]:g}; "
                               "the kit takes microns without a suffix")
        geometry = {key: params.get(key, 1.0) for key in ("w", "l", "mult")}
        if "m" in params:
            geometry["m"] = params["m"]
        path = device.path

        if MOS_MODEL.match(device.model):
            sigma = self.sigma(corner, "models_fet.spice", device.model,
                               ("element", "m" + device.model, "delvto"), params, False)
            return [Parameter(f"{path} vth", path, device.model, "vth", sigma, "V",
                              [(f"@m.{path}.m{device.model}[delvto]", "add")], geometry)]

        if device.model == HIGH_PO:
            body = self.sigma(corner, "models_resistors.spice", HIGH_PO,
                              ("model", "rbody_model", "rsh"), params, True)
            head = self.sigma(corner, "models_resistors.spice", HIGH_PO,
                              ("model", "rhead_model", "rsh"), params, True)
            return [
                Parameter(f"{path} body", path, device.model, "body", body, "relative",
                          [(f"@r.{path}.rbody[scale]", "mul")], geometry),
                Parameter(f"{path} head", path, device.model, "head", head, "relative",
                          [(f"@r.{path}.rhead[scale]", "mul")], geometry),
            ]

        if device.model == XHIGH_PO:
            block = self.subckt("models_resistors.spice", XHIGH_PO)
            if "m" in block["elements"].get("rbody", ("", {}))[1]:
                raise WcdError(f"{XHIGH_PO} body already carries m=, so it cannot be scaled by m")
            body = self.sigma(corner, "models_resistors.spice", XHIGH_PO,
                              ("param", None, "rbody"), params, True)
            head = self.sigma(corner, "models_resistors.spice", XHIGH_PO,
                              ("param", None, "rhead"), params, True)
            # ngspice turns the voltage-dependent body into a B source; its m
            # scales the current, so 1/(1+x) moves the resistance by 1+x.
            return [
                Parameter(f"{path} body", path, device.model, "body", body, "relative",
                          [(f"@b.{path}.brbody[m]", "reciprocal")], geometry),
                Parameter(f"{path} head", path, device.model, "head", head, "relative",
                          [(f"@r.{path}.rend1[scale]", "mul"),
                           (f"@r.{path}.rend2[scale]", "mul")], geometry),
            ]

        if device.model == MIM_CAP:
            area = self.sigma(corner, "models_capacitors.spice", MIM_CAP,
                              ("param", None, "carea"), params, True)
            return [Parameter(f"{path} area", path, device.model, "area", area, "relative",
                              [(f"@c.{path}.c1[capacitance]", "mul")], geometry)]

        raise WcdError(f"{device.origin}: no mismatch rule for kit device {device.model} ({path})")
