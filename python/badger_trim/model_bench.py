#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model fitted to them, and the transistor ADC on the 8 inputs."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "python"))
from badger_trim import measure, model_post, model_weights, noise_post, sampler_post  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402
from badger_trim.trim_bench import ERROR  # noqa: E402

INPUTS = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]
# the 30 seeds of the comparator offset row, so that the model's dies carry its figure
OFFSET_SEEDS = range(1, 31)
CLEAN_CONVERSIONS = 8

# -1 dBFS at 1999/4096 of the sample rate, 48.8 kHz
SINE_SAMPLES = 4096
SINE_CYCLES = 1999
SINE_AMPLITUDE_V = 0.8 * 10 ** (-1 / 20)
# -0.85 V to +0.85 V, some 1,060 codes wide, so about 140 hits a code
RAMP_SAMPLES = 150_000
RAMP_AMPLITUDE_V = 0.85
DIES = 1000
MODEL_SEED = 1
# every die of the dies run again, each followed by its transition levels without noise, each
# bracketed within 1 uV (about 0.0006 LSB), and the first 200 by the sine with noise
LINEARITY_DIES = DIES
LINEARITY_SINE_DIES = 200
LEVEL_WIDTH_V = 1e-6

MEASURED = (["alpha"] + [f"step_b{k}" for k in range(9, -1, -1)] + ["step_term"]
            + [f"step_cal{k}" for k in range(4, -1, -1)] + ["step_lsb_side"]
            + [f"step_lsb_side_float{k}" for k in range(4, -1, -1)]
            + ["offset_v", "offset_sigma_v", "noise_v",
               "sampler_hd3", "sampler_hd2", "sampler_amplitude_v", "sampler_frequency_hz"])

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
LIB = re.compile(r"^\.lib\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


class Timer:
    """CPU seconds of this process and its finished children, part by part."""

    def __init__(self):
        self.parts = []

    @staticmethod
    def now():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def start(self):
        self.mark = self.now()

    def stop(self, name):
        self.parts.append((name, self.now() - self.mark))

    def add(self, name, seconds):
        self.parts.append((name, seconds))


# decks

def with_models(text, header, netlist, edits=()):
    """A plain deck with the corner's header and cells after its title, its includes made absolute.

    An included file that names $ROOT is copied in with the project's root put in its place,
    because ngspice does not expand it."""
    lines = text.splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            path = ROOT / match.group(1)
            included = path.read_text()
            if "$ROOT" in included:
                body.append(included.replace("$ROOT", str(ROOT)))
            else:
                body.append(f".include {path}")
        else:
            body.append(line)
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    for old, new in edits:
        if deck.count(old) != 1:
            raise BenchError(f"deck edit: {old!r} is not in the deck exactly once")
        deck = deck.replace(old, new)
    return deck


def mismatch_header(header_text, seed):
    """The corner's header with every model section that has one swapped for its _mismatch variant."""
    lines = []
    swapped = 0
    for line in header_text.splitlines():
        match = LIB.match(line)
        if match:
            path, section = match.groups()
            sections = re.findall(r"^\.lib\s+(\S+)", Path(path).read_text(), re.IGNORECASE | re.MULTILINE)
            if f"{section}_mismatch".lower() in (name.lower() for name in sections):
                line = f".lib {path} {section}_mismatch"
                swapped += 1
        lines.append(line)
    if not swapped:
        raise BenchError("the header has no model section with a _mismatch variant")
    text = "\n".join(lines) + "\n"
    text, seeds = re.subn(r"\bseed=\d+", f"seed={seed}", text)
    if seeds == 0:
        text += f".option seed={seed}\n"
    return text


class Run:
    """One ngspice run in its own folder."""

    def __init__(self, deck_text, name, folder):
        self.name = name
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log = self.folder / f"{name}.log"
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", str(self.deck)], cwd=self.folder,
                                            stdout=log, stderr=subprocess.STDOUT)

    def finish(self):
        """Wait for the run, and return its log lines and its CPU seconds."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        lines = self.log.read_text().splitlines()
        bad = [line for line in lines if ERROR.search(line)]
        if self.process.returncode != 0 or bad:
            raise BenchError(f"{self.name}: ngspice failed (exit {self.process.returncode}): " + "; ".join(bad[:5]))
        return lines, usage.ru_utime + usage.ru_stime

    def stop(self):
        if self.process.returncode is None and self.process.poll() is None:
            self.process.terminate()
            self.process.wait()


def simulate(deck_text, name, folder):
    return Run(deck_text, name, folder).finish()[0]


# block runs

def weights_figures(context):
    deck = model_weights.deck(context["header"], context["netlist"], ROOT / "spice/sar_adc.spice", ROOT)
    lines = simulate(deck, "weights", context["folder"] / "weights")
    readings = measure.read_figures(lines, model_weights.read_names())
    return model_post.dac_steps(readings, model_weights.ALPHA_INPUT_V,
                                (model_weights.ALPHA_CODE_HIGH, model_weights.ALPHA_CODE_LOW))


def offset_figures(context):
    text = (ROOT / "benches/comparator_offset.sp").read_text()
    folder = context["folder"] / "offset"
    lines = simulate(with_models(text, context["header"], context["netlist"]), "nominal", folder)
    nominal = measure.read_figures(lines, ["offset_mv"])["offset_mv"]
    header_text = Path(context["header"]).read_text()
    offsets = []
    for seed in OFFSET_SEEDS:
        header = folder / f"header_seed{seed}.spice"
        header.write_text(mismatch_header(header_text, seed))
        lines = simulate(with_models(text, header, context["netlist"]), f"seed{seed}", folder)
        offsets.append(measure.read_figures(lines, ["offset_mv"])["offset_mv"])
        print(f"comparator offset, seed {seed}: {offsets[-1]:.4g} mV")
    return {"offset_v": 1e-3 * nominal, "offset_sigma_v": 1e-3 * model_post.sigma(offsets, "offset")}


def noise_figures(context):
    text = (ROOT / "benches/comparator_noise.sp").read_text()
    folder = context["folder"] / "noise"
    lines = simulate(with_models(text, context["header"], context["netlist"]), "run", folder)
    result, _ = noise_post.run_figures(folder, lines)
    return {"noise_v": 1e-3 * result["noise_mv"]}


def sampler_figures(context):
    text = (ROOT / "benches/sampler.sp").read_text()
    folder = context["folder"] / "sampler"
    lines = simulate(with_models(text, context["header"], context["netlist"]), "run", folder)
    wave = folder / sampler_post.WAVE_FILE
    distortion = sampler_post.figures(lines, wave)
    printed, values, cycles = sampler_post.record(lines, wave)
    phasors = sampler_post.phasors(values, cycles)
    print(f"sampler: THD {distortion['thd_db']:.4g} dB, HD3 {distortion['hd3_dbc']:.4g} dBc at "
          f"{sampler_post.relative_phase(phasors, 3) * 180 / 3.141592653589793:.1f} degrees to the fundamental")
    return {"sampler_hd3": sampler_post.signed_ratio(phasors, 3),
            "sampler_hd2": sampler_post.signed_ratio(phasors, 2),
            "sampler_amplitude_v": printed["amplitude_v"],
            "sampler_frequency_hz": printed["fin_hz"]}


def start_adc(context):
    """The adc bench's deck, stopped after its clean conversions."""
    text = (ROOT / "benches/adc.sp").read_text()
    edits = [(".param conversions = 18", f".param conversions = {CLEAN_CONVERSIONS}")]
    deck = with_models(text, context["header"], context["netlist"], edits)
    return Run(deck, "adc", context["folder"] / "adc")


def adc_figures(lines):
    names = ["trim_word", "cal_a", "cal_b"] + [f"vin_{k}" for k in range(len(INPUTS))]
    names += [f"code_clean_{k}" for k in range(len(INPUTS))]
    values = measure.read_figures(lines, names)
    inputs = [values[f"vin_{k}"] for k in range(len(INPUTS))]
    if any(abs(a - b) > 1e-9 for a, b in zip(inputs, INPUTS)):
        raise BenchError(f"the adc deck converts {inputs}, the bench expects {INPUTS}")
    return {"codes": [int(round(values[f"code_clean_{k}"])) for k in range(len(INPUTS))],
            "trim_word": int(round(values["trim_word"])),
            "cal_a": int(round(values["cal_a"])), "cal_b": int(round(values["cal_b"]))}


# model

def model_figures(measured, context, timer):
    from badger_trim import model_fit, model_run

    folder = context["folder"] / "model"
    for mode in ("dc", "sine", "ramp", "dies", "linearity"):
        (folder / mode).mkdir(parents=True, exist_ok=True)
    timer.start()
    parameters = model_fit.fit(measured, Path(context["netlist"]).read_text(), **context["levels"])
    parameter_file = folder / "model_parameters.txt"
    model_fit.write(parameter_file, parameters)

    dc = model_run.run(parameter_file, "dc", folder / "dc", inputs=INPUTS)
    timer.stop("model dc")
    timer.start()
    sine = model_run.run(parameter_file, "sine", folder / "sine", samples=SINE_SAMPLES, cycles=SINE_CYCLES,
                         amplitude_v=SINE_AMPLITUDE_V, noise=True, seed=MODEL_SEED)
    timer.stop("model sine")
    timer.start()
    ramp = model_run.run(parameter_file, "ramp", folder / "ramp", samples=RAMP_SAMPLES,
                         amplitude_v=RAMP_AMPLITUDE_V, noise=True, seed=MODEL_SEED)
    timer.stop("model ramp")
    timer.start()
    dies = model_run.run(parameter_file, "dies", folder / "dies", count=DIES, seed=MODEL_SEED, noise=True)
    timer.stop("model dies")

    result = {"sndr_db": model_post.sndr_db(record_codes(sine, SINE_SAMPLES, "sine"), SINE_CYCLES)}
    ramp_dnl = model_post.dnl(record_codes(ramp, RAMP_SAMPLES, "ramp"))
    result["dnl_lsb"] = ramp_dnl["dnl_lsb"]
    print(f"model DNL on the nominal die (no capacitor mismatch): worst {ramp_dnl['dnl_signed_lsb']:+.3f} LSB "
          f"at code {ramp_dnl['dnl_code']}, {ramp_dnl['hits_per_code']:.0f} hits a code")
    words, residuals = die_records(dies)
    result.update(model_post.residual_figures(residuals))

    timer.start()
    linearity = model_run.run(parameter_file, "linearity", folder / "linearity", count=LINEARITY_DIES,
                              seed=MODEL_SEED, noise=True, level_width_v=LEVEL_WIDTH_V, cycles=SINE_CYCLES,
                              sine_dies=LINEARITY_SINE_DIES, sine_samples=SINE_SAMPLES,
                              sine_amplitude_v=SINE_AMPLITUDE_V)
    result.update(linearity_figures(linearity, dies))
    timer.stop("model linearity over the dies")
    return result, dc_codes(dc), words


def dc_codes(records):
    codes = record_codes(records, len(INPUTS), "dc")
    if any(abs(a - b) > 1e-6 for a, b in zip(records["inputs"], INPUTS)):
        raise BenchError(f"model dc run converted {records['inputs']}, not {INPUTS}")
    return {"codes": [int(code) for code in codes], "trim_word": int(records["trim"]),
            "cal_a": int(records["cal_a"]), "cal_b": int(records["cal_b"])}


def record_codes(records, count, what):
    codes = list(records["codes"])
    if len(codes) != count:
        raise BenchError(f"model {what} run returned {len(codes)} codes, not {count}")
    return codes


def die_records(records):
    dies = list(records["dies"])
    if len(dies) != DIES:
        raise BenchError(f"model dies run returned {len(dies)} dies, not {DIES}")
    return [int(die["trim"]) for die in dies], [die["residual_lsb"] for die in dies]


def linearity_figures(records, dies_run):
    """DNL and INL from the transition levels and SNDR over the dies of the linearity run, each die
    checked against the dies run."""
    dies = list(records["dies"])
    if not len(dies) == len(records["levels"]) == LINEARITY_DIES or len(records["sines"]) != LINEARITY_SINE_DIES:
        raise BenchError(f"model linearity run returned {len(dies)} dies, {len(records['levels'])} with levels and "
                         f"{len(records['sines'])} sines, not {LINEARITY_DIES}, {LINEARITY_DIES} and "
                         f"{LINEARITY_SINE_DIES}")
    if len(dies_run["dies"]) < LINEARITY_DIES:
        raise BenchError(f"the dies run holds {len(dies_run['dies'])} dies, fewer than {LINEARITY_DIES}")
    for number, (die, trimmed) in enumerate(zip(dies, dies_run["dies"])):
        here = (die["trim"], die["cal_a"], die["cal_b"])
        there = (trimmed["trim"], trimmed["cal_a"], trimmed["cal_b"])
        if here != there:
            raise BenchError(f"die {number} trims with word and codes {here} in the linearity run, "
                             f"{there} in the dies run")

    sndr = []
    for number, sine in enumerate(records["sines"]):
        if len(sine) != SINE_SAMPLES:
            raise BenchError(f"die {number} has {len(sine)} sine codes, not {SINE_SAMPLES}")
        try:
            sndr.append(model_post.sndr_db(sine, SINE_CYCLES))
        except MeasurementError as error:
            raise MeasurementError(f"die {number}: {error}") from None
    fits = model_post.level_fits(records["levels"], records["level_widths"])

    result = {}
    for name in ("dnl", "inl"):
        figures = model_post.spread([abs(fit[f"{name}_lsb"]) for fit in fits], f"{name} over the dies")
        worst = fits[figures["worst_die"]]
        result.update({f"{name}_dies_median_lsb": figures["median"], f"{name}_dies_p99_lsb": figures["tail"],
                       f"{name}_dies_worst_lsb": figures["worst"], f"{name}_dies_worst_die": figures["worst_die"],
                       f"{name}_dies_worst_code": worst[f"{name}_code"]})
        print(f"model {name.upper()} over {LINEARITY_DIES} drawn dies: worst {worst[f'{name}_lsb']:+.3f} LSB "
              f"on die {figures['worst_die']} at code {worst[f'{name}_code']}")
    figures = model_post.spread(sndr, "sndr over the dies", low_tail=True)
    result.update({"sndr_dies_median_db": figures["median"], "sndr_dies_p1_db": figures["tail"],
                   "sndr_dies_worst_db": figures["worst"], "sndr_dies_worst_die": figures["worst_die"]})
    result["level_resolution_lsb"] = max(fit["resolution_lsb"] for fit in fits)
    conversions = sum(records["level_conversions"]) / (len(fits) * model_post.TOP_CODE)
    print(f"model linearity over the dies: DNL and INL after an endpoint fit from the transition levels of "
          f"{LINEARITY_DIES} dies without noise, each level bracketed within {result['level_resolution_lsb']:.4f} LSB "
          f"({conversions:.2f} conversions a level), and SNDR of the -1 dBFS sine with noise on the first "
          f"{LINEARITY_SINE_DIES}")
    return result


# main

def write_measured(path, measured):
    lines = [f"{name} = {measured[name]:.8g}" for name in MEASURED]
    path.write_text("\n".join(lines) + "\n")
    return lines


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    context = {"folder": folder, "header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    try:
        context["levels"] = {name: measure.finite(os.environ[f"SIGNOFF_{key}"], key)
                             for name, key in (("temperature_c", "TEMP"), ("vrefp", "VREFP"),
                                               ("vrefn", "VREFN"), ("vcm", "VCM"))}
    except (KeyError, MeasurementError) as error:
        print(f"model_bench: corner setting missing or garbled: {error}", file=sys.stderr)
        return 1
    timer = Timer()
    started = time.time()
    adc = None
    try:
        adc = start_adc(context)
        measured = {}
        for name, part in (("weights", weights_figures), ("offset", offset_figures),
                           ("noise", noise_figures), ("sampler", sampler_figures)):
            timer.start()
            measured.update(part(context))
            timer.stop(name)
        for line in write_measured(folder / "measured.txt", measured):
            print(line)
        for name in ("balance_b6", "balance_b7", "balance_b8", "balance_b9"):
            print(f"{name}_v = {measured[name]:.6g}")

        figures, model, words = model_figures(measured, context, timer)
        figures["offset_sigma_mv"] = 1e3 * measured["offset_sigma_v"]
        adc_lines, adc_seconds = adc.finish()
        timer.add("adc", adc_seconds)
        transistor = adc_figures(adc_lines)
        figures["agreement_lsb"] = model_post.agreement_lsb(model["codes"], transistor["codes"])
    except (OSError, KeyError, TypeError, ValueError, MeasurementError, BenchError) as error:
        print(f"model_bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    finally:
        if adc is not None:
            adc.stop()

    print("inputs, V:        " + " ".join(f"{v:+.1f}" for v in INPUTS))
    print("model codes:      " + " ".join(f"{c:4d}" for c in model["codes"]))
    print("transistor codes: " + " ".join(f"{c:4d}" for c in transistor["codes"]))
    for k, (m, t) in enumerate(zip(model["codes"], transistor["codes"])):
        print(f"model_code_{k} = {m}")
        print(f"transistor_code_{k} = {t}")
    print(f"model_trim_word = {model['trim_word']}")
    print(f"model_cal_a = {model['cal_a']}")
    print(f"model_cal_b = {model['cal_b']}")
    print(f"transistor_trim_word = {transistor['trim_word']}")
    print(f"transistor_cal_a = {transistor['cal_a']}")
    print(f"transistor_cal_b = {transistor['cal_b']}")
    print(f"trim search codes of the nominal die: model without noise cA {model['cal_a']} cB {model['cal_b']} "
          f"(word {model['trim_word']}), transistors cA {transistor['cal_a']} cB {transistor['cal_b']} "
          f"(word {transistor['trim_word']})")
    print(f"trim residual over the {DIES} dies: mean {figures['trim_residual_mean_lsb']:+.3f} LSB, "
          f"99th percentile {figures['trim_residual_p99_lsb']:.3f} LSB, worst {figures['trim_residual_worst_lsb']:.3f} LSB")
    histogram = {}
    for word in words:
        histogram[word] = histogram.get(word, 0) + 1
    print("model trim words over the dies: " + ", ".join(f"{w}: {n}" for w, n in sorted(histogram.items())))
    print(f"sndr_db and dnl_lsb are the nominal die's, without capacitor mismatch; the figures named dies are "
          f"over {LINEARITY_DIES} drawn dies, and those of SNDR over the first {LINEARITY_SINE_DIES}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, seconds in timer.parts:
        print(f"CPU time, {name}: {seconds:.1f} s")
    print(f"wall time: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
