# ---------------------------------------------------------------------------
# modelrun.py  builds and runs the real-number model in Icarus
# ---------------------------------------------------------------------------
"""model/adc_model.sv with its bench model/adc_model_tb.sv and the encoder RTL,
compiled by iverilog -g2012 and run by vvp. Each run writes its stimulus file,
reads one code a sample, and fails on any $fatal, a non-zero exit or a short
record."""
import re
import subprocess
from pathlib import Path

from . import bisection
from .errors import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "adc_model.sv", ROOT / "model" / "adc_model_tb.sv", ROOT / "rtl" / "encoder.sv"]
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
STEPS = 16
CODES = 16
FAILED = re.compile(r"(?mi)^(FATAL|ERROR)|\bfatal\b")


def build(folder):
    """Compile the model into FOLDER/adc_model.vvp and return its path."""
    folder = Path(folder).resolve()
    target = folder / "adc_model.vvp"
    done = subprocess.run([IVERILOG, "-g2012", "-o", str(target), *map(str, SOURCES)],
                          capture_output=True, text=True)
    (folder / "adc_model_build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not target.exists():
        raise MeasureError(f"iverilog failed; see {folder}/adc_model_build.log")
    return target


def run(program, params, stimulus, name, steps=STEPS):
    """Run the model on STIMULUS (the stimulus file's text) and return its codes, one a sample."""
    program = Path(program).resolve()
    folder = program.parent
    stimulus_path, codes_path = folder / f"{name}.stim", folder / f"{name}.codes"
    stimulus_path.write_text(stimulus)
    codes_path.unlink(missing_ok=True)
    done = subprocess.run([VVP, "-n", str(program), f"+params={params}", f"+stimulus={stimulus_path}",
                           f"+codes={codes_path}", f"+steps={steps}"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"the model failed; see {folder}/{name}.log")
    try:
        count = int(stimulus.split()[1])
        found = [int(line) for line in codes_path.read_text().split()]
    except (OSError, ValueError, IndexError):
        raise MeasureError(f"the model wrote no readable codes for {name}") from None
    if len(found) != count or any(not 0 <= code < CODES for code in found):
        raise MeasureError(f"the model wrote {len(found)} codes for {count} samples, or a code outside 0..{CODES - 1}")
    return found


def levels_stimulus(levels, lead=0.0):
    return "\n".join([f"levels {len(levels)} {lead:.9g}", *(f"{level:.9g}" for level in levels), ""])


def ramp_stimulus(count, start, stop):
    return f"ramp {count} {start:.9g} {stop:.9g}\n"


def sine_stimulus(count, amplitude, frequency, phase):
    return f"sine {count} {amplitude:.9g} {frequency:.9g} {phase:.9g}\n"


def bisect_on_schedule(program, params, lsb, schedule, bracket, name="bisection"):
    """The model's 15 transition levels in LSB (of lsb volts), bisected as the
    transistors are: one probe a clock cycle in the order of SCHEDULE ((cycle,
    transition index) pairs, a round of 15 after another), each decided on its
    own cycle, with the earlier probes' residue still on the taps. Each round is
    one run that replays every earlier probe, so the taps enter the round in
    the state the transistors' taps had; 9 rounds are 9 runs of 675 samples in
    all, under 2 s. Transition t is above when the code is t + 8 or more."""
    thresholds = list(range(-7, 8))
    count = len(thresholds)
    if not schedule or len(schedule) % count:
        raise MeasureError(f"a schedule of {len(schedule)} probes is not whole rounds of {count}")
    search = bisection.Bisection([t - bracket for t in thresholds], [t + bracket for t in thresholds])
    history = []
    for round_index in range(len(schedule) // count):
        order = [index for _, index in schedule[round_index * count:(round_index + 1) * count]]
        if sorted(order) != list(range(count)):
            raise MeasureError(f"round {round_index} of the schedule does not probe each transition once")
        probes = search.probes()
        record = history + [probes[index] for index in order]
        codes = run(program, params, levels_stimulus([level * lsb for level in record], lead=0.0),
                    f"{name}_{round_index}")
        decided = dict(zip(order, codes[len(history):]))
        search.update([decided[index] >= t + 8 for index, t in enumerate(thresholds)])
        history = record
    return search.levels()


def main(argv=None):
    """By hand: the model on a parameter file that a model or linearity run left,
    a slow ramp and a near-Nyquist sine, with the codes kept in the output folder."""
    import argparse
    import sys

    from . import histogram, linearity, spectrum

    parser = argparse.ArgumentParser(description="run the real-number model on a parameter file")
    parser.add_argument("params", help="model_params.txt from a model or linearity run")
    parser.add_argument("out", help="folder for the compiled model, stimuli and codes")
    args = parser.parse_args(argv)
    try:
        params = Path(args.params).resolve()
        text = params.read_text().split()
        lsb = float(text[text.index("lsb") + 1])
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        program = build(folder)
        hits = histogram.code_histogram(run(program, params, ramp_stimulus(1441, -9 * lsb, 9 * lsb), "ramp"))
        codes = run(program, params, sine_stimulus(4096, 8 * lsb * 10 ** (-1 / 20), 300e6 * 2047 / 4096, 0.3), "sine")
        enob = spectrum.enob_bits(codes, 2047, CODES)
        print("hits a code: " + " ".join(map(str, hits)))
        print(f"dnl_max_lsb = {abs(linearity.worst(histogram.dnl(hits))[0]):.5f}")
        print(f"inl_max_lsb = {abs(linearity.worst(histogram.inl(hits))[0]):.5f}")
        print(f"enob_bits = {enob:.4f}  (4096 samples, 149.93 MHz, -1 dBFS)")
    except (MeasureError, OSError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
