#!/usr/bin/env python3
"""hw_rx model parameters from block runs"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "hw_rx_model.osdi"
CARRIER = 125e3

# amplitude steps of the front-end runs, peak differential at INP - INN
LEVELS_MV = [0.5, 1, 1.5, 2, 3, 5, 10, 30, 100, 300]
LEVEL_START = 150e-6
LEVEL_LENGTH = 120e-6
LEVEL_READ = 40e-6

# drawn passives of the blocks, measured alone at the corner
PASSIVES = {
    "rsum0": ("res_xhigh_po", "w=0.35 l=813"),
    "rsum2": ("res_xhigh_po", "w=0.35 l=271"),
    "rt": ("res_xhigh_po", "w=0.35 l=5420"),
    "rfast": ("res_xhigh_po", "w=0.35 l=1804"),
    "chold": ("cap_mim_m3_1", "w=44 l=44"),
    "cfilt": ("cap_mim_m3_1", "w=63 l=63"),
    "ct": ("cap_mim_m3_1", "w=112 l=112"),
    "cpk": ("cap_mim_m3_1", "w=100 l=100"),
}

# sinks of the three taps as shares of the NB unit (W=2, 2 and 1 against 4, all L=2)
SINK_SHARES = (0.5, 0.5, 0.25)

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|undefined parameter|no such command|cannot open", re.IGNORECASE)
# the slicer's nodes that benches probe, and the model's nets that stand for them
MODEL_NODES = {"xrx.xslicer.thr": "xrx.thr", "xrx.xslicer.ea": "xrx.ea", "xrx.xslicer.pk": "xrx.pk",
               "xrx.xslicer.mok": "xrx.mok", "xrx.xslicer.pok": "xrx.pok"}
# the window latch of hw_pre, which the model does not have
LATCH_SAVES = " v(xrx.xpre.fl) v(xrx.xpre.set) v(xrx.xpre.rst) v(xrx.xpre.done)"
LATCH_WRITE = "wrdata latch.dat v(xrx.xpre.fl) v(xrx.xpre.set) v(xrx.xpre.rst) v(xrx.xpre.done)\n"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")


class ExtractError(Exception):
    pass


def log(message):
    print(f"extract: {message}", flush=True)


def settings():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ExtractError(f"not inside a command bench: {' '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[name]).is_file():
            raise ExtractError(f"{name} names no file: {os.environ[name]}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]) / "extract",
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def osdi_line():
    """A pre_osdi line, unless the start-up file of signoff already loads the model."""
    if not OSDI.is_file():
        raise ExtractError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    init = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent")) / ".spiceinit"
    if init.is_file() and "hw_rx_model.osdi" in init.read_text():
        return ""
    return f"pre_osdi {OSDI}"


def run_deck(work, name, text):
    """Run one deck in its own folder and return its log; a failed run raises ExtractError."""
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log_text = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log_text)
    errors = [line.strip() for line in log_text.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {done.returncode}"
        raise ExtractError(f"{work.name}: ngspice failed: {detail} (see {work / (name + '.log')})")
    return log_text


def simulate(folder, name, body):
    """Run one extraction deck and return the figures that it printed."""
    text = run_deck(folder / name, name, f"{name}: model extraction run\n{body}\n.end\n")
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def on_model(deck, model_file, vdd):
    """A bench deck of hw_rx, in its $ROOT form, with the model in place of the receiver."""
    for old, new in ((".include $ROOT/cells/hw_core.spice\n", ""),
                     (".include $ROOT/cells/hw_rx.spice", f".param vdd={vdd}\n.include {model_file}"),
                     ("xrx vdd 0 en inp inn vcm dout rdy hw_rx\n", "xrx vdd 0 en inp inn vcm dout rdy hw_rx_model\n"),
                     ("save" + LATCH_SAVES, "save"), (LATCH_WRITE, "")):
        if deck.count(old) != 1:
            raise ExtractError(f"the deck no longer has exactly one {old.strip()!r}")
        deck = deck.replace(old, new)

    # Probe the model's own nets where the deck probes the slicer's
    for old, new in MODEL_NODES.items():
        deck = deck.replace(f"v({old})", f"v({new})")
    osdi = osdi_line()
    if osdi:
        deck = deck.replace(".control\n", f".control\n{osdi}\n", 1)
    return deck


def need(figures, run, *names):
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            raise ExtractError(f"{run} printed no {name}")
        values.append(value)
    return values if len(values) > 1 else values[0]


def amplitude_pwl():
    points = ["0 0", f"{LEVEL_START * 1e6:.1f}u 0"]
    for index, level in enumerate(LEVELS_MV):
        begin = LEVEL_START + index * LEVEL_LENGTH
        points.append(f"{(begin + 1e-6) * 1e6:.1f}u {level * 1e-3:g}")
        points.append(f"{(begin + LEVEL_LENGTH) * 1e6:.1f}u {level * 1e-3:g}")
    return " ".join(points)


def level_measures():
    lines = ["meas tran env_idle avg v(env) from=100u to=148u"]
    for index in range(len(LEVELS_MV)):
        end = LEVEL_START + (index + 1) * LEVEL_LENGTH
        span = f"from={(end - LEVEL_READ) * 1e6:.1f}u to={end * 1e6:.1f}u"
        lines += [f"meas tran env_{index} avg v(env) {span}",
                  f"meas tran vin_{index} pp vd0 {span}",
                  f"meas tran t1_{index} pp vd1 {span}",
                  f"meas tran t2_{index} pp vd2 {span}"]
    return "\n".join(lines)


def carrier_source():
    # drive the carrier around VCM through a real source impedance and the pads
    return f"""vamp amp 0 pwl({amplitude_pwl()})
binp inps vcm v = 0.5*v(amp)*sin(2*3.14159265*{CARRIER:g}*time)
binn inns vcm v = -0.5*v(amp)*sin(2*3.14159265*{CARRIER:g}*time)
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p"""


def front_tran_deck(env):
    return f""".include {env['header']}
.include {env['netlist']}
.options reltol=3e-4
.nodeset v(env)=0
vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 5u 0 5.1u {{vdd}})
xref vdd 0 en nb vb vcm hw_ref
vpre pre 0 pwl(0 {{vdd}} 60u {{vdd}} 60.1u 0)
vpret pret 0 pwl(0 {{vdd}} 65u {{vdd}} 65.1u 0)
xcore vdd 0 en inp inn nb vb pre pret t1p t1n t2p t2n env hw_core
* the slicer as the detector's load
vfast fast 0 0
vptie ptie 0 {{vdd}}
xslicer vdd 0 en env nb pret ptie fast dout hw_slicer
cdout dout 0 5f
{carrier_source()}
.control
set num_threads=1
save v(env) v(inp) v(inn) v(t1p) v(t1n) v(t2p) v(t2n) v(vcm)
tran 0.25u {(LEVEL_START + len(LEVELS_MV) * LEVEL_LENGTH) * 1e6:.1f}u 0 0.25u
let vd0 = v(inp) - v(inn)
let vd1 = v(t1p) - v(t1n)
let vd2 = v(t2p) - v(t2n)
{level_measures()}
wrdata front.dat v(env)
.endc"""


def front_ac_deck(env):
    tests = []
    for index, (name, (device, size)) in enumerate(PASSIVES.items()):
        node = f"p{index}"
        if device.startswith("res"):
            tests.append(f"v{node} {node} 0 dc 1\nx{node} {node} 0 0 sky130_fd_pr__{device} {size}")
        else:
            tests.append(f"v{node} {node} 0 dc 0 ac 1\nx{node} {node} 0 sky130_fd_pr__{device} {size}")
    prints = []
    for index, (name, (device, _)) in enumerate(PASSIVES.items()):
        if device.startswith("res"):
            prints.append(f"let {name} = -1/i(vp{index})\necho \"{name} = $&{name}\"")
    caps = []
    for index, (name, (device, _)) in enumerate(PASSIVES.items()):
        if device.startswith("cap"):
            caps.append(f"let {name}_i = mag(i(vp{index}))\nmeas ac {name}_at find {name}_i at=1k\n"
                        f"let {name} = {name}_at/(2*3.14159265*1e3)\necho \"{name} = $&{name}\"")
    return f""".include {env['header']}
.include {env['netlist']}
.nodeset v(env)=0.4
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
xref vdd 0 en nb vb vcm hw_ref
vpre pre 0 0
vpret pret 0 0
xcore vdd 0 en inp inn nb vb pre pret t1p t1n t2p t2n env hw_core
vfast fast 0 0
vptie ptie 0 {{vdd}}
xslicer vdd 0 en env nb pret ptie fast dout hw_slicer
cdout dout 0 5f
vinp inps vcm dc 0 ac 0.5
vinn inns vcm dc 0 ac 0.5 180
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 2p
cinn inn 0 2p
{chr(10).join(tests)}
.control
set num_threads=1
op
let iunit = @m.xref.xm6.msky130_fd_pr__nfet_01v8[id]
let vcm0 = v(vcm)
let vb0 = v(vb)
let envop = v(env)
echo "iunit = $&iunit"
echo "vcm0 = $&vcm0"
echo "vb0 = $&vb0"
echo "env_op = $&envop"
{chr(10).join(prints)}
ac dec 40 100 100meg
let g1 = mag((v(t1p) - v(t1n))/(v(inp) - v(inn)))
let g2 = mag((v(t2p) - v(t2n))/(v(t1p) - v(t1n)))
meas ac g1max max g1
meas ac g2max max g2
meas ac g1_car find g1 at={CARRIER:g}
meas ac g2_car find g2 at={CARRIER:g}
let g1corner = 0.70711*g1max
let g2corner = 0.70711*g2max
meas ac fhp1 when g1=$&g1corner rise=1
meas ac flp1 when g1=$&g1corner fall=last
meas ac fhp2 when g2=$&g2corner rise=1
meas ac flp2 when g2=$&g2corner fall=last
{chr(10).join(caps)}
.endc"""


def slicer_deck(env):
    # drive ENV stiffly: THR's time constants, the mean trips on ramps, then the peak path
    # The mean ramps are slow near the nominal trips and faster beyond, to reach an offset of up to 80 mV.
    envelope = ("0 0.43 60u 0.43 61u 0.47 700u 0.47 701u 0.43 1000u 0.43 1200u 0.47 1350u 0.53 1400u 0.53 "
                "1500u 0.49 1800u 0.43 1910u 0.43 1911u 0.58 2200u 0.58 2400u 0.48 2600u 0.48 2720u 0.54 2800u 0.54")
    return f""".include {env['header']}
.include {env['netlist']}
vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 5u 0 5.1u {{vdd}})
xref vdd 0 en nb vb vcm hw_ref
vpret pret 0 pwl(0 {{vdd}} 50u {{vdd}} 50.1u 0)
vptie ptie 0 pwl(0 {{vdd}} 1900u {{vdd}} 1900.1u 0)
vfast fast 0 pwl(0 0 700u 0 700.1u {{vdd}} 1000u {{vdd}} 1000.1u 0)
venv es 0 pwl({envelope})
rsrc es env 1k
xs vdd 0 en env nb pret ptie fast dout hw_slicer
cl dout 0 10f
.control
set num_threads=1
save v(env) v(xs.thr) v(dout) v(xs.pk) v(xs.ea) v(xs.pok)
tran 0.2u 2800u 0 0.2u
let d = v(env) - v(xs.thr)
let p = v(xs.pk) - v(xs.ea)
meas tran slow_a find d at=160u
meas tran slow_b find d at=660u
meas tran fast_a find d at=720u
meas tran fast_b find d at=920u
meas tran trise find d when v(dout)=0.9 rise=1 td=1000u
meas tran tfall find d when v(dout)=0.9 fall=1 td=1000u
meas tran trise_at when v(dout)=0.9 rise=1 td=1000u
meas tran tfall_at when v(dout)=0.9 fall=1 td=1000u
meas tran gap find p at=2200u
meas tran pfall find p when v(xs.pok)=0.9 fall=1 td=2200u
meas tran prise find p when v(xs.pok)=0.9 rise=1 td=2600u
meas tran pfall_at when v(xs.pok)=0.9 fall=1 td=2200u
meas tran prise_at when v(xs.pok)=0.9 rise=1 td=2600u
meas tran pk_a find v(xs.pk) at=2450u
meas tran pk_b find v(xs.pk) at=2590u
meas tran ea_b find v(xs.ea) at=2590u
.endc"""


def pre_deck(env):
    # hold DOUT low from enable, pulse it at 2 ms, then idle until the timer re-arms
    return f""".include {env['header']}
.include {env['netlist']}
vdd vdd 0 {{vdd}}
ven ens 0 pwl(0 0 10u 0 10.1u {{vdd}})
ren ens en 2k
cen en 0 20f
xref vdd 0 en nb vb vcm hw_ref
vdout douts 0 pwl(0 0 2000u 0 2000.1u {{vdd}} 2100u {{vdd}} 2100.1u 0)
rdout douts dout 1k
xpre vdd 0 en nb vb dout pre pret ptie fast rdy enc hw_pre
cenc enc 0 20f
cpre pre 0 50f
cpret pret 0 50f
cfast fast 0 20f
cptie ptie 0 20f
crdy rdy 0 5f
.control
set num_threads=1
save v(nb) v(pre) v(pret) v(rdy) v(xpre.fl) v(xpre.armed) v(dout)
tran 0.5u 4000u 0 0.5u
meas tran nb_final find v(nb) at=400u
let nb_half = 0.9*nb_final
meas tran t_ref when v(nb)=$&nb_half rise=1
meas tran t_pre when v(pre)=0.9 fall=1 td=11u
meas tran t_pret when v(pret)=0.9 fall=1 td=11u
meas tran t_rdy when v(rdy)=0.9 rise=1 td=11u
meas tran t_window when v(xpre.fl)=0.9 fall=1 td=2000u
meas tran t_disarm when v(xpre.armed)=0.9 fall=1 td=2000u
meas tran t_rearm when v(xpre.armed)=0.9 rise=1 td=2100u
.endc"""


def model_card(params, name="hw_rx_fit"):
    fields = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    return f".model {name} hw_rx_model {fields}"


def model_subckt(params):
    return (".subckt hw_rx_model VDD VSS EN INP INN VCM DOUT RDY\n"
            "nmodel VDD VSS EN INP INN VCM DOUT RDY env thr ea pk mok pok hw_rx_fit\n"
            f"{model_card(params)}\n"
            ".ends hw_rx_model")


def model_front_deck(params, env):
    return f""".param vdd={env['vdd']}
.options reltol=3e-4
{model_subckt(params)}
vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 5u 0 5.1u {{vdd}})
xrx vdd 0 en inp inn vcm dout rdy hw_rx_model
{carrier_source()}
.control
set num_threads=1
{osdi_line()}
save v(xrx.env) v(inp) v(inn)
tran 0.25u {(LEVEL_START + len(LEVELS_MV) * LEVEL_LENGTH) * 1e6:.1f}u 0 0.25u
let vd0 = v(inp) - v(inn)
let env = v(xrx.env)
meas tran env_idle avg env from=100u to=148u
{chr(10).join(f"meas tran env_{index} avg env from={(LEVEL_START + (index + 1) * LEVEL_LENGTH - LEVEL_READ) * 1e6:.1f}u "
              f"to={(LEVEL_START + (index + 1) * LEVEL_LENGTH) * 1e6:.1f}u" for index in range(len(LEVELS_MV)))}
wrdata front.dat env
.endc"""


def model_steps(params, env, folder, label):
    figures = simulate(folder, label, model_front_deck(params, env))
    idle = need(figures, label, "env_idle")
    return [need(figures, label, f"env_{index}") - idle for index in range(len(LEVELS_MV))]


def fit_error(model, transistor):
    # relative error of the ENV step, counted from 1 mV up, where the step is well above the ripple
    pairs = [(m, t) for level, m, t in zip(LEVELS_MV, model, transistor) if level >= 1]
    return math.sqrt(sum((m / t - 1) ** 2 for m, t in pairs) / len(pairs))


def check(name, value, low, high):
    if not (low <= value <= high) or not math.isfinite(value):
        raise ExtractError(f"{name} = {value:.6g} is out of sense (expected {low:g} to {high:g})")


def extract(env):
    folder = env["folder"]
    folder.mkdir(parents=True, exist_ok=True)
    log(f"block runs at {env['corner']} in {folder}")

    # run the four transistor decks, two at a time
    decks = {"front_tran": front_tran_deck(env), "front_ac": front_ac_deck(env),
             "slicer": slicer_deck(env), "pre": pre_deck(env)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(simulate, folder, name, body) for name, body in decks.items()}
        runs = {}
        for name, future in futures.items():
            runs[name] = future.result()
            log(f"{name} done")
    front, ac, slicer, pre = runs["front_tran"], runs["front_ac"], runs["slicer"], runs["pre"]
    params = {}

    # take the gains and corners of the stages from the small-signal run
    g1_car, g2_car = need(ac, "front_ac", "g1_car", "g2_car")
    fhp1, flp1, fhp2, flp2 = need(ac, "front_ac", "fhp1", "flp1", "fhp2", "flp2")
    for name, value, low, high in (("fhp1", fhp1, 1e3, 60e3), ("fhp2", fhp2, 1e3, 60e3),
                                   ("flp1", flp1, 300e3, 100e6), ("flp2", flp2, 300e3, 100e6)):
        check(name, value, low, high)

    # refer the gain at the carrier to the mid-band of a one-pole pair
    def midband(gain, fhp, flp):
        return gain * math.hypot(1, fhp / CARRIER) * math.hypot(1, CARRIER / flp)
    params["a1"] = midband(g1_car, fhp1, flp1)
    params["a2"] = midband(g2_car, fhp2, flp2)
    params.update(fhp1=fhp1, flp1=flp1, fhp2=fhp2, flp2=flp2)
    check("a1", params["a1"], 3, 60)
    check("a2", params["a2"], 3, 60)

    # take each stage's clip level from the largest carrier, where it is fully switched
    top = len(LEVELS_MV) - 1
    params["vlim1"] = 0.5 * need(front, "front_tran", f"t1_{top}") / math.hypot(1, fhp1 / CARRIER)
    params["vlim2"] = 0.5 * need(front, "front_tran", f"t2_{top}") / math.hypot(1, fhp2 / CARRIER)
    check("vlim1", params["vlim1"], 0.05, 2.0)
    check("vlim2", params["vlim2"], 0.05, 2.0)

    # take the bias, sinks and passives
    iunit = need(ac, "front_ac", "iunit")
    check("iunit", iunit, 20e-9, 400e-9)
    params["isink0"], params["isink1"], params["isink2"] = (share * iunit for share in SINK_SHARES)
    params["vcm0"] = need(ac, "front_ac", "vcm0")
    check("vcm0", params["vcm0"], 0.3, 1.4)
    for name in PASSIVES:
        params[name] = need(ac, "front_ac", name)
    params["rsum1"] = params["rsum0"]
    for name in ("rsum0", "rsum2", "rt", "rfast"):
        check(name, params[name], 0.3e6, 200e6)
    for name in ("chold", "cfilt", "ct", "cpk"):
        check(name, params[name], 0.5e-12, 60e-12)
    params["env0"] = need(front, "front_tran", "env_idle")
    check("env0", params["env0"], 0.1, 1.2)

    # time THR's decay toward ENV, with and without FAST
    slow_a, slow_b, fast_a, fast_b = need(slicer, "slicer", "slow_a", "slow_b", "fast_a", "fast_b")
    if min(slow_a, slow_b) <= 0 or max(fast_a, fast_b) >= 0:
        raise ExtractError(f"slicer: THR does not approach ENV ({slow_a:.4g} {slow_b:.4g} {fast_a:.4g} {fast_b:.4g})")
    tau_t = 500e-6 / math.log(slow_a / slow_b)
    tau_fast = 200e-6 / math.log(fast_a / fast_b)
    check("tau_t", tau_t, 0.2e-3, 5e-3)
    check("tau_fast", tau_fast, 0.03e-3, tau_t)
    params["rt"] = tau_t / params["ct"]
    parallel = tau_fast / params["ct"]
    if parallel >= params["rt"]:
        raise ExtractError("slicer: FAST does not shorten the threshold time constant")
    params["rfast"] = 1 / (1 / parallel - 1 / params["rt"])

    # read the mean and peak trips
    trise, tfall, pfall, prise = need(slicer, "slicer", "trise", "tfall", "pfall", "prise")
    edges = need(slicer, "slicer", "trise_at", "tfall_at", "pfall_at", "prise_at")
    spans = ((1000e-6, 1400e-6), (1400e-6, 1900e-6), (2200e-6, 2600e-6), (2600e-6, 2800e-6))
    for name, moment, (begin, end) in zip(("mean rise", "mean fall", "peak fall", "peak rise"), edges, spans):
        if not begin < moment < end:
            raise ExtractError(f"slicer: the {name} came at {1e6 * moment:.0f} us, outside its ramp")
    params["x"] = 0.5 * (trise + tfall)
    params["h"] = trise - tfall
    params["delta"] = pfall
    params["hp"] = pfall - prise
    check("x", params["x"], 0.5e-3, 150e-3)
    check("h", params["h"], 0.5e-3, 15e-3)
    check("delta", params["delta"], 5e-3, 60e-3)
    check("hp", params["hp"], 0.3e-3, 15e-3)

    # take PK's sink from its droop
    pk_a, pk_b, ea_b = need(slicer, "slicer", "pk_a", "pk_b", "ea_b")
    if pk_b - ea_b < 0.03:
        raise ExtractError(f"slicer: PK is only {1e3 * (pk_b - ea_b):.1f} mV above EA while drooping")
    slew = (pk_a - pk_b) / 140e-6
    check("pk_slew", slew, 5.0, 2000.0)
    params["ipk"] = slew * params["cpk"]

    # fit the peak follower's slope to how far PK trails EA 289 us after a 150 mV step
    gap = -need(slicer, "slicer", "gap")
    check("pk_gap", gap, 1e-4, 0.1)
    params["nupk"] = fit_follower(slew, gap, 0.15, 289e-6)
    check("nupk", params["nupk"], 0.01, 0.1)

    # time precharge, ready and the fast window from EN's rise at 10 us
    t_ref, t_pre, t_pret, t_window, t_disarm, t_rearm = need(
        pre, "pre", "t_ref", "t_pre", "t_pret", "t_window", "t_disarm", "t_rearm")
    params["tref"] = t_ref - 10e-6
    params["tpre"] = t_pre - 10e-6
    params["tpret"] = t_pret - 10e-6
    params["twindow"] = t_window - 2000e-6
    params["tdisarm"] = t_disarm - 2000e-6
    params["tidle_arm"] = t_rearm - 2100e-6
    check("tref", params["tref"], 0.05e-6, 60e-6)
    check("tpre", params["tpre"], 10e-6, 300e-6)
    check("tpret", params["tpret"], params["tpre"], 400e-6)
    check("twindow", params["twindow"], 0.2e-3, 5e-3)
    check("tdisarm", params["tdisarm"], 0.1e-6, 100e-6)
    check("tidle_arm", params["tidle_arm"], 0.2e-3, 5e-3)

    # fit the follower slope so that the model's ENV step follows the transistors' against amplitude
    idle = need(front, "front_tran", "env_idle")
    transistor = [need(front, "front_tran", f"env_{index}") - idle for index in range(len(LEVELS_MV))]
    if any(b <= a for a, b in zip(transistor[1:], transistor[2:])) or transistor[1] <= 0:
        raise ExtractError("front_tran: ENV does not rise with the amplitude: "
                           + " ".join(f"{1e3 * step:.2f}" for step in transistor))
    params["nut"], error = fit_detector(params, env, folder, transistor)
    check("nut", params["nut"], 0.012, 0.1)
    if error > 0.15:
        raise ExtractError(f"the model's ENV step misses the transistors' by {100 * error:.0f} % rms")
    log("ENV step against amplitude, transistors and model:")
    model = model_steps(params, env, folder, "model_final")
    for level, t, m in zip(LEVELS_MV, transistor, model):
        log(f"  {level:6g} mV  {1e3 * t:8.2f} mV  {1e3 * m:8.2f} mV")
    return params, error


def fit_follower(slew, gap, step, span):
    """Slope of the peak follower for which dg/dt = -slew (exp(g/n) - 1) leaves gap after span from step."""
    def remaining(slope):
        value, time, dt = step, 0.0, span / 20000
        while time < span:
            value -= dt * slew * (math.exp(min(value / slope, 50.0)) - 1)
            value = max(value, 0.0)
            time += dt
        return value
    low, high = 0.005, 0.2
    if not (remaining(low) < gap < remaining(high)):
        raise ExtractError(f"slicer: no peak follower slope leaves a gap of {1e3 * gap:.2f} mV")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if remaining(middle) < gap:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def fit_detector(params, env, folder, transistor):
    """Golden-section search of the follower slope on the model's own ENV step."""
    ratio = (math.sqrt(5) - 1) / 2
    low, high = 0.015, 0.09
    cache = {}

    def error(slope):
        key = round(slope, 7)
        if key not in cache:
            trial = dict(params, nut=slope)
            cache[key] = fit_error(model_steps(trial, env, folder, f"model_fit{len(cache)}"), transistor)
            log(f"  nut = {1e3 * slope:.2f} mV: ENV step error {100 * cache[key]:.1f} % rms")
        return cache[key]

    a, b = high - ratio * (high - low), low + ratio * (high - low)
    for _ in range(12):
        if error(a) < error(b):
            high, b = b, a
            a = high - ratio * (high - low)
        else:
            low, a = a, b
            b = low + ratio * (high - low)
    best = 0.5 * (low + high)
    if best < 0.016 or best > 0.089:
        raise ExtractError(f"the follower slope ran to the end of its range ({1e3 * best:.1f} mV)")
    return best, error(best)


ORDER = ["a1", "vlim1", "flp1", "fhp1", "a2", "vlim2", "flp2", "fhp2",
         "env0", "nut", "isink0", "isink1", "isink2", "chold", "rsum0", "rsum1", "rsum2", "cfilt",
         "x", "h", "rt", "ct", "rfast", "delta", "hp", "ipk", "cpk", "nupk",
         "tref", "tpre", "tpret", "twindow", "tidle_arm", "tdisarm", "vcm0"]


def write(path, params, env, error):
    ordered = {name: params[name] for name in ORDER}
    lines = [f"* hw_rx model at {env['corner']}, written by model/extract.py from block runs at that corner",
             f"* the model's ENV step misses the transistors' by {100 * error:.1f} % rms from 1 to 300 mV",
             model_subckt(ordered), ""]
    pathlib.Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="SPICE file that defines the subcircuit hw_rx_model")
    args = parser.parse_args(argv)
    try:
        env = settings()
        params, error = extract(env)
    except ExtractError as problem:
        print(f"extract: {problem}", file=sys.stderr)
        return 1
    for name in ORDER:
        print(f"model_{name} = {params[name]:.6g}")
    write(args.out, params, env, error)
    log(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
