"""DAC weights deck of the model bench: every step read differentially at the comparator inputs."""

from dataclasses import dataclass, field, replace

EDGE = 0.2e-9
READ_LEAD = 1e-9
SETTLE = 280e-9
CM_RESET = 80e-9
TRACK = 200e-9
SWITCH_GAP = 20e-9
START = 100e-9

TERM = 10
CAL_BITS = 5
LSB_SIDE = (0, 1, 2, 3, 4, TERM)
DIRECT_BITS = (0, 1, 2, 3, 4, 5)
BALANCED_BITS = (6, 7, 8, 9)
MID_CODE = 1 << 9

# Sampled inputs of the attenuation reading, differential volts, and the codes that bring each
# back near balance (about 311 LSB of DAC under and over mid code).
ALPHA_INPUT_V = 0.5
ALPHA_CODE_HIGH = MID_CODE - 311
ALPHA_CODE_LOW = MID_CODE + 311

SWITCHES = ("sample", "cm", "iso", "hold")


@dataclass(frozen=True)
class State:
    """Switches, P plates (True at vrefp, bit 10 the termination), cal plates and the LSB-node reset."""
    sample: bool = True
    cm: bool = False
    iso: bool = False
    hold: bool = True
    plates: tuple = field(default=tuple(k == 9 for k in range(11)))
    cal: tuple = ("kept",) * CAL_BITS
    reset: bool = True


def code_plates(code, term=False):
    return tuple(bool(code >> k & 1) for k in range(10)) + (term,)


def with_plates(plates, bits, level):
    return tuple(level if k in bits else up for k, up in enumerate(plates))


def control_levels(state):
    """Level (0 or 1, in units of vdd) of every control port of sar_adc for a state."""
    levels = {}
    for name in SWITCHES:
        on = getattr(state, name)
        levels[name] = int(on)
        levels[f"{name}_b"] = int(not on)
    levels["latch"] = 0
    for k, up in enumerate(state.plates):
        # a driver input that is high puts its plate at vrefn
        levels[f"drvp_b{k}"] = int(not up)
        levels[f"drvn_b{k}"] = int(up)
    for k, mode in enumerate(state.cal):
        up_b, down = {"kept": (1, 1), "float": (1, 0), "flip": (0, 0)}[mode]
        levels[f"calp_up_b{k}"] = up_b
        levels[f"calp_down{k}"] = down
        # N tristates take the mirror of the P pair, so float stays float
        levels[f"caln_up_b{k}"] = 1 - down
        levels[f"caln_down{k}"] = 1 - up_b
    up_b, down = (1, 1) if state.reset else (1, 0)
    levels["lsbp_up_b"] = up_b
    levels["lsbp_down"] = down
    levels["lsbn_up_b"] = 1 - down
    levels["lsbn_down"] = 1 - up_b
    return levels


class Timeline:
    """Control states in time order, with the instants at which the comparator input is read."""

    def __init__(self, state):
        self.time = 0.0
        self.states = [(0.0, state)]
        self.reads = []
        self.inputs = [(0.0, 0.0)]

    @property
    def state(self):
        return self.states[-1][1]

    def wait(self, seconds):
        self.time += seconds

    def change(self, **changes):
        # two changes at one instant become one, so that no PWL goes back in time
        state = replace(self.state, **changes)
        if self.states[-1][0] == self.time:
            self.states[-1] = (self.time, state)
        else:
            self.states.append((self.time, state))

    def read(self, name):
        self.reads.append((name, self.time - READ_LEAD))

    def set_input(self, volts):
        if self.state.sample:
            raise ValueError("the input moves only while sample is off")
        self.inputs.append((self.time, volts))

    def step(self, name, before, after, settle=None):
        """Read the comparator input before and after one change, then undo the change."""
        settle = SETTLE if settle is None else settle
        self.change(**before)
        self.wait(settle)
        self.read(f"{name}_before")
        self.change(**after)
        self.wait(settle)
        self.read(f"{name}_after")
        self.change(**before)

    def pwl_sources(self):
        lines = []
        series = [(t, control_levels(s)) for t, s in self.states]
        for port in series[0][1]:
            points = [(0.0, series[0][1][port])]
            for t, levels in series[1:]:
                if levels[port] != points[-1][1]:
                    points.append((t, points[-1][1]))
                    points.append((t + EDGE, levels[port]))
            text = " ".join(f"{t:.6g} {{{level}*vdd}}" for t, level in points)
            lines.append(f"vc_{port} {port} 0 pwl({text})")
        return lines

    def input_sources(self):
        points = [(0.0, self.inputs[0][1])]
        for t, volts in self.inputs[1:]:
            points.append((t, points[-1][1]))
            points.append((t + 10e-9, volts))
        p = " ".join(f"{t:.6g} {{vcm{v / 2:+.6g}}}" for t, v in points)
        n = " ".join(f"{t:.6g} {{vcm{-v / 2:+.6g}}}" for t, v in points)
        return [f"vinp_src vinp_s 0 pwl({p})", f"vinn_src vinn_s 0 pwl({n})"]


def sample(timeline, volts, code):
    """A conversion's sampling sequence at a differential input, then the DAC to a code."""
    tl = timeline
    tl.change(iso=False, cm=False)
    tl.wait(SWITCH_GAP)
    tl.change(hold=True, plates=code_plates(MID_CODE))
    tl.wait(SWITCH_GAP)
    tl.set_input(volts)
    tl.wait(SWITCH_GAP)
    tl.change(sample=True, reset=True)
    tl.wait(TRACK)
    tl.change(sample=False, reset=False)
    tl.wait(SWITCH_GAP)
    tl.change(hold=False)
    tl.wait(SWITCH_GAP)
    tl.change(iso=True)
    tl.wait(SETTLE)
    if code != MID_CODE:
        tl.change(plates=code_plates(code))
        tl.wait(SETTLE)


def timeline():
    """The whole schedule: one sampled zero, the single steps, the balanced steps, two sampled inputs."""
    mid = code_plates(MID_CODE)
    tl = Timeline(State(plates=mid))
    tl.wait(START)
    tl.change(sample=False, reset=False)
    tl.wait(SWITCH_GAP)
    tl.change(hold=False)
    tl.wait(SWITCH_GAP)
    tl.change(iso=True)

    # one bit at a time from mid code
    for k in DIRECT_BITS + (TERM,):
        name = "step_term" if k == TERM else f"step_b{k}"
        tl.step(name, {"plates": mid}, {"plates": with_plates(mid, {k}, True)})

    # cal plates, driven
    kept = ("kept",) * CAL_BITS
    for k in range(CAL_BITS):
        flipped = tuple("flip" if j == k else "kept" for j in range(CAL_BITS))
        tl.step(f"step_cal{k}", {"cal": kept}, {"cal": flipped})

    # LSB side, every cal plate kept, then one floated at a time
    lsb_up = with_plates(mid, set(LSB_SIDE), True)
    tl.step("step_lsb_side", {"plates": mid}, {"plates": lsb_up})
    for k in range(CAL_BITS):
        floated = tuple("float" if j == k else "kept" for j in range(CAL_BITS))
        tl.step(f"step_lsb_side_float{k}", {"plates": mid, "cal": floated}, {"plates": lsb_up})
        tl.wait(SWITCH_GAP)
        tl.change(cal=kept)

    # Bits 6 to 9 are stepped against every bit below them and the termination, from a state
    # whose top plates were reset through cm, so both ends of the step sit near balance. Steps
    # that end far from balance read the comparator's input capacitance at another bias, and at
    # tt they put the sum of every weight 0.5% under its value at balance.
    for k in BALANCED_BITS:
        below = set(range(k)) | {TERM}
        start = with_plates(with_plates(mid, below, True), {k}, False)
        end = with_plates(with_plates(mid, below, False), {k}, True)
        tl.change(cm=True, plates=start)
        tl.wait(CM_RESET)
        tl.change(cm=False)
        tl.wait(SETTLE)
        tl.read(f"balance_b{k}_before")
        tl.change(plates=end)
        tl.wait(SETTLE)
        tl.read(f"balance_b{k}_after")
        tl.change(cm=True, plates=mid)
        tl.wait(CM_RESET)
        tl.change(cm=False)

    # attenuation: two sampled inputs, each read after the DAC has brought it near balance
    sample(tl, ALPHA_INPUT_V, ALPHA_CODE_HIGH)
    tl.read("alpha_high")
    sample(tl, -ALPHA_INPUT_V, ALPHA_CODE_LOW)
    tl.read("alpha_low")
    tl.wait(READ_LEAD)
    return tl


DECK = """badger-trim model bench: DAC steps at the comparator inputs
.include {header}
.include {netlist}
.include {sar_adc}
.include {root}/benches/adc_fixture.inc
.option reltol=1e-5 vntol=1e-7
.param tclk = 625n
.param trst = 0
.param tripple = 1
.param ripple = 0
{inputs}
rinp vinp_s vinp 1k
rinn vinn_s vinn 1k

* sar_adc control ports
{controls}

.control
set num_threads=1
save v(xadc.cmp_p) v(xadc.cmp_n)
tran {tstep} {tstop:.6g}
let dv = v(xadc.cmp_p) - v(xadc.cmp_n)
{reads}
.endc
.end
"""


def deck(header, netlist, sar_adc, root, tstep="10n"):
    tl = timeline()
    reads = "\n".join(f"meas tran {name} find dv at={t:.6g}" for name, t in tl.reads)
    return DECK.format(header=header, netlist=netlist, sar_adc=sar_adc, root=root,
                       inputs="\n".join(tl.input_sources()), controls="\n".join(tl.pwl_sources()),
                       tstop=tl.time, tstep=tstep, reads=reads)


def read_names():
    return [name for name, _ in timeline().reads]
