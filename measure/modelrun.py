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


def bisect_transitions(program, params, lsb, rounds=12, bracket=2.0, hold=3, name="bisection"):
    """The model's 15 DC transition levels in LSB (of lsb volts). Each round is one
    run: the 15 probes one after another, each held HOLD cycles so that every tap
    pole has settled (the taps' slowest pole, ~0.5 GHz, settles 14 LSB to 1e-6 in
    three cycles), decided on its last cycle. Transition t is above when that
    code is t + 8 or more. Twelve rounds from +-2 LSB resolve 0.001 LSB."""
    if hold < 1:
        raise MeasureError("each probe needs at least one cycle")
    thresholds = list(range(-7, 8))
    search = bisection.Bisection([t - bracket for t in thresholds], [t + bracket for t in thresholds])
    for round_index in range(rounds):
        probes = search.probes()
        record = [level * lsb for level in probes for _ in range(hold)]
        codes = run(program, params, levels_stimulus(record, lead=probes[0] * lsb), f"{name}_{round_index}")
        decided = codes[hold - 1::hold]
        search.update([code >= t + 8 for code, t in zip(decided, thresholds)])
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
