"""Synthetic bench waveforms with known answers, shaped like those the converter's decks write."""

CYCLE = 62.5e-9
STEP = 0.5e-9
VDD = 1.2
VREF = 1.0
LSB = 2 * VREF / 64

FIRST_EDGE = 30.5e-9
RESET_RELEASE = 620e-9

# clock, comparator clock and decision probes of each deck
ADC_PROBES = ("v(xadc.xcontrol.clk_in)", "v(xadc.clkc)", "v(xadc.xcontrol.cmpp_in)")
OFFSET_PROBES = ("v(xcontrol.clk_in)", "v(CLKC)", "v(xcontrol.cmpp_in)")


def edge(index):
    """Time of rising clock edge number index."""
    return FIRST_EDGE + index * CYCLE


def first_edge_after(instant):
    index = 0
    while edge(index) <= instant:
        index += 1
    return index


def levels(time, changes, initial):
    """Piecewise-constant signal: changes is a list of (instant, value)."""
    changes = sorted(changes)
    values, position, current = [], 0, initial
    for instant in time:
        while position < len(changes) and changes[position][0] <= instant:
            current = changes[position][1]
            position += 1
        values.append(current)
    return values


def write_wrdata(path, waveforms):
    names = list(waveforms)
    rows = zip(*(waveforms[name] for name in names))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


class Run:
    """A calibration followed by conversion frames or by test-mode decisions."""

    def __init__(self, end):
        self.time = [index * STEP for index in range(int(end / STEP) + 1)]
        self.reset_edge = first_edge_after(RESET_RELEASE)
        self.cal_done_edge = self.reset_edge + 11
        self.first_frame_edge = self.reset_edge + 12
        self.clocked_cycles = []          # clock edge indices whose cycle clocks the comparator
        self.decisions = {}               # capture edge index -> level of cmp_p

    def clock(self):
        changes = []
        for index in range(int(self.time[-1] / CYCLE) + 2):
            changes += [(edge(index), VDD), (edge(index) + CYCLE / 2, 0.0)]
        return levels(self.time, changes, 0.0)

    def comp_clock(self):
        changes = []
        for index in self.clocked_cycles:
            changes += [(edge(index) + CYCLE / 2 + 0.4e-9, VDD), (edge(index + 1) + 0.4e-9, 0.0)]
        return levels(self.time, changes, 0.0)

    def comparator(self):
        changes = [(edge(index - 1) + CYCLE / 2 + 3e-9, level) for index, level in self.decisions.items()]
        return levels(self.time, changes, 0.0)

    def common(self, trim_word, probes):
        clock, comp_clock, decision = probes
        done = edge(self.cal_done_edge) + 0.5e-9
        return {
            "time": self.time,
            "v(RST_SRC)": levels(self.time, [(RESET_RELEASE, VDD)], 0.0),
            "v(VDDA)": [VDD] * len(self.time),
            clock: self.clock(),
            comp_clock: self.comp_clock(),
            decision: self.comparator(),
            "v(CAL_DONE_LEVEL)": levels(self.time, [(done, 1.0)], 0.0),
            "v(TRIM_VALUE)": levels(self.time, [(done, float(trim_word))], 0.0),
        }

    def calibrate(self, signs):
        """Six calibration decisions, given as capture levels."""
        for offset, level in zip(range(5, 11), signs):
            self.clocked_cycles.append(self.reset_edge + offset)
            self.decisions[self.reset_edge + offset + 1] = level


def conversion_run(frames, trim_word=35, invalid_at=None, input_changes_in_tracking=False):
    """adc_step waveforms for frames given as (differential input, code)."""
    end = edge(first_edge_after(RESET_RELEASE) + 12) + (len(frames) + 0.6) * 16 * CYCLE
    run = Run(end)
    run.calibrate([VDD] * 6)

    sample, valid, code, positive, negative = [], [], [], [], []
    for number, (differential, value) in enumerate(frames):
        start = run.first_frame_edge + 16 * number
        sample += [(edge(start + 8) + 0.5e-9, 0.0), (edge(start + 16) + 0.5e-9, VDD)]
        valid += [(edge(start + 14) + 0.5e-9, 1.0), (edge(start + 15) + 0.5e-9, 0.0)]
        code.append((edge(start + 14) + 0.5e-9, float(value)))
        change = edge(start + 4) if input_changes_in_tracking else edge(start) - 300e-9
        positive.append((change, 0.5 + differential / 2))
        negative.append((change, 0.5 - differential / 2))
        for cycle in range(8, 14):
            run.clocked_cycles.append(start + cycle)
            run.decisions[start + cycle + 1] = VDD * (cycle % 2)
    if invalid_at is not None:
        run.decisions[invalid_at(run)] = VDD / 2

    waveforms = run.common(trim_word, ADC_PROBES)
    waveforms.update({
        "v(INP_SRC)": levels(run.time, positive, 0.5),
        "v(INN_SRC)": levels(run.time, negative, 0.5),
        "v(VREF_SRC)": [VREF] * len(run.time),
        "v(xadc.sample)": levels(run.time, sample, VDD),
        "v(CODE_VALUE)": levels(run.time, code, 0.0),
        "v(VALID_LEVEL)": levels(run.time, valid, 0.0),
    })
    return waveforms


def offset_run(calibrated_flip, raw_flip, trim_word=35, cal_signs=None, sag=0.0, invert=False,
               ratio=0.5, decisions=(10, 11)):
    """comp_offset waveforms: two bisection searches of an ideal comparator with the given flip points.

    Each search starts from zero and moves the input against the first decision by 12 mV (calibrated)
    or 24 mV (zero trim), then by ratio times the previous step; with invert the comparator decides
    the wrong way round.
    """
    run = Run(2.725e-6)
    run.calibrate(cal_signs or [VDD, VDD, 0.0, VDD, 0.0, VDD])

    load_rise, load_fall = 2.005e-6, 2.045e-6
    differential = []
    searches = ((run.first_frame_edge, calibrated_flip, 12e-3, decisions[0]),
                (run.first_frame_edge + decisions[0], raw_flip, 24e-3, decisions[1]))
    for first, flip, step, count in searches:
        level = 0.0
        for index in range(first, first + count):
            above = (level > flip) != invert
            run.clocked_cycles.append(index)
            run.decisions[index + 1] = VDD * above
            differential.append((edge(index), level))
            level += -step if above else step
            step *= ratio

    vcm = [0.5] * len(run.time)
    for index in run.clocked_cycles[:6]:
        start = edge(index) + CYCLE / 2 + 2e-9
        for position, instant in enumerate(run.time):
            if start < instant < start + 10e-9:
                vcm[position] = 0.5 - sag

    waveforms = run.common(trim_word, OFFSET_PROBES)
    load_edge = edge(first_edge_after(load_rise)) + 0.5e-9
    waveforms["v(TRIM_VALUE)"] = levels(run.time, [(edge(run.cal_done_edge) + 0.5e-9, float(trim_word)),
                                                   (load_edge, 0.0)], 0.0)
    top = levels(run.time, differential, 0.0)
    waveforms.update({
        "v(LOAD_SRC)": levels(run.time, [(load_rise, VDD), (load_fall, 0.0)], 0.0),
        "v(TOPP)": [0.5 + level / 2 for level in top],
        "v(TOPN)": [0.5 - level / 2 for level in top],
        "v(VCM)": vcm,
    })
    return waveforms
