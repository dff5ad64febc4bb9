#!/usr/bin/env python3
"""Wake bench on the receiver model"""
import argparse
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))
from check_results import load_misses  # noqa: E402
import extract  # noqa: E402
import frame  # noqa: E402
import measure  # noqa: E402

COSIM = ROOT / "build" / "cosim" / "hw_logic_cosim.so"
MISSES = ROOT / "tests" / "logic" / "wake_misses.txt"
COLUMNS = ["wake", "valid", "bit", "vtank"]

FRAME_START = 300e-6
TAIL = 1.2e-3
SILENCE = 20e-3
# WAKE must rise after the end of the frame and within this time of it
WAKE_WINDOW = 1e-3
WORKERS = 2

BASE_ID = 0xB4C6
LEADS = {"00": 0x3A6C, "01": 0x6C3A, "10": 0xA5C3, "11": 0xC35A}



class WakeError(Exception):
    pass


@dataclass
class Case:
    name: str
    about: str
    identifier: int
    halves: list = field(default_factory=list)
    amp_mv: float = 3.0
    wake: bool = False
    stop: float = 0.0

    @property
    def frame_end(self):
        return FRAME_START + len(self.halves) * frame.HALF_BIT


def bits(value, width):
    return frame.payload_bits(value, width)


def header():
    return frame.frame_halves([])


def idle(duration):
    return [0] * int(round(duration / frame.HALF_BIT))


def cases():
    """Every case of the bench, in the order that they are printed."""
    result = []

    # right identifier with each leading pair, at both ends of the range
    for amp_mv in (3, 300):
        for lead, identifier in LEADS.items():
            result.append(Case(f"right_lead{lead}_{amp_mv}mv", f"right identifier {identifier:#06x}", identifier,
                               frame.frame_halves(bits(identifier, 16)), amp_mv, True))

    # every identifier one bit off
    for position in range(16):
        payload = BASE_ID ^ (1 << position)
        result.append(Case(f"off_bit{position}", f"payload {payload:#06x} against {BASE_ID:#06x}", BASE_ID,
                           frame.frame_halves(bits(payload, 16))))

    # identifiers that overlap the preamble or the sync
    result.append(Case("preamble_head12", "identifier 0x5b4c, the preamble 0101 then 12 payload bits 0xb4c",
                       0x5B4C, frame.frame_halves(bits(0xB4C, 12))))
    result.append(Case("preamble_tail", "identifier 0x0005, the preamble after zeros", 0x0005,
                       frame.frame_halves(bits(BASE_ID, 16))))
    result.append(Case("sync_missing", "the preamble then the identifier, no sync", BASE_ID,
                       [half for bit in frame.PREAMBLE for half in frame.bit_halves(bit)]
                       + [half for bit in bits(BASE_ID, 16) for half in frame.bit_halves(bit)]))
    result.append(Case("sync_split", "8 identifier bits, a new preamble and sync, the other 8", BASE_ID,
                       frame.frame_halves(bits(BASE_ID >> 8, 8)) + frame.frame_halves(bits(BASE_ID & 0xFF, 8))))

    # frames with 15 and 17 payload bits, and one cut off
    result.append(Case("length15", "the first 15 identifier bits", BASE_ID,
                       frame.frame_halves(bits(BASE_ID >> 1, 15))))
    result.append(Case("length17", "the identifier and one more bit", BASE_ID,
                       frame.frame_halves(bits(BASE_ID << 1, 17))))
    cut = frame.frame_halves(bits(BASE_ID, 16))
    result.append(Case("cut_9", "cut off after 9.5 identifier bits", BASE_ID, cut[:len(header()) + 19]))

    # a wrong frame, an idle gap and the right frame
    wrong = BASE_ID ^ 0x0100
    result.append(Case("gap_2ms", f"frame {wrong:#06x}, 2 ms idle, the right frame", BASE_ID,
                       frame.frame_halves(bits(wrong, 16)) + idle(2e-3) + frame.frame_halves(bits(BASE_ID, 16)),
                       wake=True))

    # silence
    result.append(Case("silence", "20 ms without carrier", BASE_ID, [], stop=SILENCE))

    for case in result:
        if not case.stop:
            case.stop = case.frame_end + TAIL
    return result


def modulation(halves):
    if not halves:
        return "0 0"
    return frame.pwl(halves, FRAME_START)


def identifier_nodes(identifier):
    return " ".join("vdd" if (identifier >> index) & 1 else "0" for index in range(15, -1, -1))


def deck(case, model, vdd, osdi, gain):
    emf = case.amp_mv * 1e-3 / gain
    logic_inputs = " ".join(f"id{index}" for index in range(15, -1, -1))
    return f"""wake case {case.name}: {case.about}
.include {model}
.include {ROOT / 'benches' / 'tank.spice'}
.options reltol=3e-4 trtol=1
.param vdd={vdd}

* supply and enable with a real edge
vdd vdd 0 {{vdd}}
ven ens 0 pwl(0 0 10u 0 10.1u {{vdd}})
ren ens en 2k
cen en 0 20f

* carrier at {case.amp_mv:g} mV through the tank
vmod mod 0 pwl({modulation(case.halves)})
bemf emf 0 v = sin(2*3.14159265*125e3*time)*{emf:.6g}*v(mod)
xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx_model

* 32.768 kHz clock and reset through real source impedances
vclk clks 0 pulse(0 {{vdd}} 7u 20n 20n 15.239u 30.518u)
rclk clks clk 1k
cclk clk 0 20f
vrst rsts 0 pwl(0 0 20u 0 20.1u {{vdd}})
rrst rsts rst_n 1k
crst rst_n 0 20f

* logic in d_cosim with the identifier {case.identifier:#06x} on its pins
aid [{identifier_nodes(case.identifier)}] [{logic_inputs}] to_logic
ain [dout rdy rst_n clk] [dout_d rdy_d rst_n_d clk_d] to_logic
alogic [{logic_inputs} dout_d rdy_d rst_n_d clk_d] [wake_d valid_d bit_d] logic
aout [wake_d valid_d bit_d] [wake valid bit] from_logic
.model to_logic adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10n fall_delay=10n)
.model logic d_cosim(simulation="{COSIM}" delay=10n)
.model from_logic dac_bridge(out_low=0 out_high={{vdd}} out_undef=0.9 input_load=1f t_rise=10n t_fall=10n)

.control
set num_threads=1
{osdi}
save v(wake) v(valid) v(bit) v(inp) v(inn)
tran 0.5u {case.stop * 1e6:.1f}u 0 0.5u
let vtank = v(inp) - v(inn)
wrdata wake.dat v(wake) v(valid) v(bit) vtank
.endc
.end
"""


def gain_deck(model, vdd, osdi):
    return f"""wake tank gain: |V(INP-INN)/EMF| at 125 kHz with the model listening
.include {model}
.include {ROOT / 'benches' / 'tank.spice'}
.param vdd={vdd}
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vemf emf 0 dc 0 ac 1
xtank inp inn vcm emf hw_tank
xrx vdd 0 en inp inn vcm dout rdy hw_rx_model

.control
set num_threads=1
{osdi}
op
ac lin 1 125k 125k
let tank_gain = abs(v(inp) - v(inn))
echo "tank_gain = $&tank_gain"
.endc
.end
"""


def tank_gain(model, vdd, osdi, folder):
    """|V(INP-INN)/EMF| of the tank at 125 kHz, with the model at its listening point."""
    work = folder / "tank_gain"
    try:
        log = extract.run_deck(work, "run", gain_deck(model, vdd, osdi))
    except extract.ExtractError as problem:
        raise WakeError(str(problem)) from None
    for line in log.splitlines():
        match = extract.FIGURE_LINE.match(line)
        if match and match[1].lower() == "tank_gain":
            gain = float(match[2])
            if not 1 < gain < 100:
                raise WakeError(f"tank gain {gain:g} out of range (see {work / 'run.log'})")
            return gain
    raise WakeError(f"the AC run printed no tank_gain (see {work / 'run.log'})")


def simulate(case, model, vdd, osdi, folder, gain):
    work = folder / case.name
    try:
        extract.run_deck(work, "run", deck(case, model, vdd, osdi, gain))
    except extract.ExtractError as problem:
        raise WakeError(str(problem)) from None
    return read_run(case, work / "wake.dat")


def read_run(case, path):
    try:
        data = measure.load(path, COLUMNS)
    except measure.MeasureError as problem:
        raise WakeError(f"{case.name}: {problem}") from None
    if data["time"][-1] < case.stop * (1 - 1e-6):
        raise WakeError(f"{case.name}: the run stopped at {data['time'][-1]:.6g} s of {case.stop:.6g} s")
    return data


def judge(case, data, level):
    """Return (passed, detail, wake delay after the frame end or None)."""
    time = data["time"]
    rises = [moment for moment, direction in measure.crossings(time, data["wake"], level) if direction > 0]
    high_at_end = data["wake"][-1] > level
    valid = [moment for moment, direction in measure.crossings(time, data["valid"], level) if direction > 0]
    delay = rises[0] - case.frame_end if rises else None
    if case.wake:
        passed = len(rises) == 1 and high_at_end and 0 < delay < WAKE_WINDOW
    else:
        passed = not rises and not high_at_end
    if rises:
        count = "once" if len(rises) == 1 else f"{len(rises)} times"
        detail = f"WAKE rose {count}, first {delay * 1e6:.1f} us after the frame end"
    else:
        detail = "WAKE stayed low"
    detail += f", {len(valid)} bits decoded"
    return passed, detail, delay


def carrier_mv(case, data):
    """Peak differential tank voltage over the sync's carrier-on half, in mV."""
    if case.halves[:len(header())] != header():
        return None
    begin = FRAME_START + 11 * frame.HALF_BIT
    end = FRAME_START + 14 * frame.HALF_BIT
    return 1e3 * max(abs(value) for value in measure.window(data["time"], data["vtank"], begin, end))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", help="a model file already extracted at this corner; by default it is extracted")
    parser.add_argument("--only", nargs="*", help="run only these cases, while designing")
    args = parser.parse_args(argv)

    try:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "wake"))
        folder.mkdir(parents=True, exist_ok=True)
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if not COSIM.is_file():
            raise WakeError(f"{COSIM.relative_to(ROOT)} is missing; run make cosim")
        try:
            misses = load_misses(MISSES)
        except ValueError as problem:
            raise WakeError(str(problem)) from None
        selected = [case for case in cases() if not args.only or case.name in args.only]
        if not selected:
            raise WakeError("no case selected")

        # Extract the model at this corner
        if args.model:
            model = pathlib.Path(args.model).resolve()
            if not model.is_file():
                raise WakeError(f"no model file {model}")
        else:
            # Keep the extraction's own figures out of this bench's, in extract.log
            model = folder / "hw_rx_model.spice"
            record = folder / "extract.log"
            print(f"wake: extracting the model, log in {record}", flush=True)
            with open(record, "w") as log:
                done = subprocess.run([sys.executable, str(ROOT / "model" / "extract.py"), "--out", str(model)],
                                      cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0 or not model.is_file():
                tail = record.read_text().strip().splitlines()[-1:] if record.is_file() else []
                raise WakeError(f"model/extract.py failed with exit code {done.returncode}: {' '.join(tail)}")
        try:
            osdi = extract.osdi_line()
        except extract.ExtractError as problem:
            raise WakeError(str(problem)) from None

        # Take the EMF per mV from the tank's AC gain
        gain = tank_gain(model, vdd, osdi, folder)
        print(f"tank_gain = {gain:.6g}", flush=True)

        # Run the cases two at a time
        print(f"wake: {len(selected)} cases in {folder}", flush=True)
        results = []
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = [(case, pool.submit(simulate, case, model, vdd, osdi, folder, gain)) for case in selected]
            for case, run in runs:
                data = run.result()
                passed, detail, delay = judge(case, data, 0.5 * vdd)
                amplitude = carrier_mv(case, data)
                if amplitude is not None:
                    detail += f", tank {amplitude:.2f} mV"
                expected = "WAKE" if case.wake else "no WAKE"
                verdict = "pass" if passed else "FAIL (listed miss)" if case.name in misses else "FAIL"
                print(f"case {case.name}: {verdict}, {expected} expected, {detail} ({case.about})", flush=True)
                results.append((case, passed, delay, amplitude))
    except WakeError as problem:
        print(f"wake: {problem}", file=sys.stderr)
        return 1

    for name, value in summary(results).items():
        print(f"{name} = {value:.6g}")
    return 0


def summary(results):
    """Figures of the bench from (case, passed, wake delay, tank amplitude) of every case."""
    figures = {"cases": len(results), "failures": sum(1 for _, passed, _, _ in results if not passed)}
    delays = [delay for case, passed, delay, _ in results if passed and case.wake]
    if delays:
        figures["wake_delay_us"] = 1e6 * max(delays)
    for amp_mv in sorted({case.amp_mv for case, _, _, amplitude in results if amplitude is not None}):
        measured = [amplitude for case, _, _, amplitude in results if amplitude is not None and case.amp_mv == amp_mv]
        figures[f"vtank_{amp_mv:g}mv".replace(".", "p")] = min(measured)
    errors = [abs(amplitude / case.amp_mv - 1) * 100 for case, _, _, amplitude in results if amplitude is not None]
    if errors:
        figures["vtank_error_pct"] = max(errors)
    return figures


if __name__ == "__main__":
    sys.exit(main())
