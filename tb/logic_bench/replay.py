"""Loop logic against the model, edge by edge"""

from arkspread import model

# name: (path below the top, width, signed)
SIGNALS = {
    "ready": ("core.ready", 1, False),
    "error": ("core.filter.error", 5, True),
    "gear": ("core.filter.gear", 1, False),
    "pull": ("core.filter.pull", 1, False),
    "normalize": ("core.filter.normalize", 1, False),
    "kp_acquire": ("core.filter.kp_acquire", 16, False),
    "ki_acquire": ("core.filter.ki_acquire", 16, False),
    "kp_track": ("core.filter.kp_track", 16, False),
    "ki_track": ("core.filter.ki_track", 16, False),
    "dco_gain": ("core.filter.dco_gain", 16, False),
    "tdc_gain": ("core.filter.tdc_gain", 16, False),
    "fine_gain_used": ("core.filter.fine_gain", 16, False),
    "loop_sign": ("core.filter.loop_sign", 1, False),
    "preset": ("core.filter.preset", 9, False),
    "feed_forward": ("core.filter.feed_forward", 24, True),
    "measure_tdc": ("core.filter.measure_tdc", 1, False),
    "measure_dco": ("core.filter.measure_dco", 1, False),
    "ratio": ("core.filter.ratio", 16, False),
    "kp_used": ("core.filter.kp_used", 24, False),
    "ki_used": ("core.filter.ki_used", 24, False),
    "integral": ("core.filter.integral", 36, True),
    "dco_fine": ("core.filter.dco_fine", 9, False),
    "dither": ("core.filter.dither", 5, True),
    "probe": ("core.filter.probe", 30, True),
    "tdc_done": ("core.filter.tdc_done", 1, False),
    "dco_done": ("core.filter.dco_done", 1, False),
    "tdc_measured": ("core.filter.tdc_gain_measured", 16, False),
    "dco_measured": ("core.filter.dco_gain_measured", 16, False),
    "tq": ("core.codes.tq", 26, True),
    "fine_offset": ("core.codes.fine_offset", 9, False),
    "code_dither": ("core.codes.dither", 5, True),
    "fine_gain": ("core.codes.fine_gain", 16, False),
    "gain_pos": ("core.codes.gain_pos", 16, False),
    "gain_neg": ("core.codes.gain_neg", 16, False),
    "coarse": ("core.codes.coarse", 4, False),
    "sign": ("core.codes.sign", 1, False),
    "fine": ("core.codes.fine", 9, False),
    "lms_enable": ("core.gains.enable", 1, False),
    "lms_load": ("core.gains.load", 1, False),
    "lms_tq": ("core.gains.tq", 26, True),
    "lms_error": ("core.gains.error", 5, True),
    "lms_shift": ("core.gains.shift", 4, False),
    "fine_preset": ("core.gains.fine_preset", 16, False),
    "pos_preset": ("core.gains.pos_preset", 16, False),
    "neg_preset": ("core.gains.neg_preset", 16, False),
    "settled": ("core.gains.settled", 1, False),
    "failed": ("core.gains.failed", 1, False),
    "spread_enable": ("core.profile.enable", 1, False),
    "word": ("core.profile.word", 30, False),
    "training_offset": ("core.profile.training_offset", 24, True),
    "training": ("core.profile.training", 1, False),
    "acquisition": ("core.profile.acquisition", 1, False),
    "spread_step": ("core.profile.step", 16, False),
    "spread_half": ("core.profile.half_period", 12, False),
    "spread_probe": ("core.profile.probe", 30, True),
    "spread_dco_gain": ("core.profile.dco_gain", 16, False),
    "word_out": ("core.profile.word_out", 30, False),
    "ff_out": ("core.profile.feed_forward", 24, True),
    "offset": ("core.profile.offset", 23, False),
    "lock_error": ("detector.error", 5, True),
    "lock_valid": ("detector.valid", 1, False),
    "lock_hold": ("detector.hold", 1, False),
    "lock_count": ("detector.lock_count", 10, False),
    "ref_stopped": ("detector.ref_stopped", 1, False),
    "lock_fb": ("detector.lock_fb", 1, False),
}

RATIO_CYCLES = 42   # the serial divider's 41 edges and its load


class ReplayError(RuntimeError):
    """The trace cannot be replayed."""


def handles(dut):
    found = {}
    for name, (path, width, signed) in SIGNALS.items():
        handle = dut
        for part in path.split("."):
            handle = getattr(handle, part)
        found[name] = (handle, width, signed)
    return found


def sample(found):
    """One snapshot of every signal, as Python integers."""
    snapshot = {}
    for name, (handle, width, signed) in found.items():
        try:
            value = int(handle.value)
        except ValueError:
            raise ReplayError(f"{name} is unknown ({handle.value})") from None
        if signed and value >> (width - 1):
            value -= 1 << width
        snapshot[name] = value
    return snapshot


class Mismatch:
    """Counts of compared and differing values for each module, and the first few differences."""

    def __init__(self):
        self.compared = {}
        self.differ = {}
        self.first = []

    def check(self, module, edge, what, rtl, expected):
        self.compared[module] = self.compared.get(module, 0) + 1
        if rtl != expected:
            self.differ[module] = self.differ.get(module, 0) + 1
            if len(self.first) < 8:
                self.first.append(f"{module} edge {edge}: {what} {rtl}, model {expected}")

    @property
    def total(self):
        return sum(self.differ.values())


def replay(trace):
    """Run the model's logic classes on the RTL's inputs edge by edge and compare every output.

    trace[k] is sampled after clk_fb edge k. The module state starts at reset, so the trace must
    begin at the first edge after reset. Each register at edge k is predicted from the inputs
    sampled after edge k - 1 (k - 2 for the fine word, two stages deep).
    """
    if len(trace) < 3:
        raise ReplayError("the trace is too short to replay")
    first = trace[0]
    result = Mismatch()

    loop_filter = model.LoopFilter(first["preset"], first["loop_sign"])
    codes = model.DtcCode(first["fine_offset"])
    fine_expected = first["fine"]
    lms = model.Lms(first["fine_preset"], first["pos_preset"], first["neg_preset"], first["lms_shift"],
                    first["loop_sign"])
    history = [(0, False, False)] * 4   # (step, upper half, moved), newest first
    bits_last = 0
    before_lms = (0, 0)                 # error and step of the comparison ahead
    spread = model.Spread(max(first["spread_step"], 1), max(first["spread_half"], 1))
    detector = model.LockDetect(first["lock_count"])
    correlator = model.TdcCorrelator()
    probe = model.DcoProbe()

    for k in range(1, len(trace)):
        now, before = trace[k], trace[k - 1]

        # gains the filter uses, from the gear and the ratio
        pick = ((before["kp_track"], before["ki_track"]) if before["gear"]
                else (before["kp_acquire"], before["ki_acquire"]))
        expected = model.filter_gains(*pick, before["normalize"], before["ratio"])
        result.check("filter gains", k, "kp_used, ki_used", (now["kp_used"], now["ki_used"]), expected)
        if now["ratio"] != before["ratio"] and k > RATIO_CYCLES:
            window = trace[k - RATIO_CYCLES:k]
            inputs = {(t["dco_gain"], t["tdc_gain"], t["fine_gain_used"]) for t in window}
            if len(inputs) == 1:
                result.check("ratio", k, "ratio", now["ratio"], model.ratio_of(*inputs.pop()))

        # fine word, two stages after its inputs
        if k >= 2:
            inputs = trace[k - 2]
            loop_filter.preset = inputs["preset"] << model.FILTER_FRACTION_BITS
            loop_filter.loop_sign = inputs["loop_sign"]
            feedforward = inputs["feed_forward"] << (model.FILTER_FRACTION_BITS - model.FEEDFORWARD_FRACTION_BITS)
            fine, _ = loop_filter.clock(inputs["error"], inputs["kp_used"], inputs["ki_used"], feedforward,
                                        bool(inputs["pull"]), bool(inputs["ready"]), bool(before["ready"]))
            result.check("loop filter", k, "dco_fine", now["dco_fine"], fine)
            result.check("loop filter", k, "integral", now["integral"], loop_filter.integral)

        # DTC codes, the fine code one edge after the coarse code
        codes.fine_offset = before["fine_offset"]
        codes.clock(before["tq"], before["fine_gain"], before["gain_pos"], before["gain_neg"], before["code_dither"])
        result.check("dtc codes", k, "coarse, sign, fine", (now["coarse"], now["sign"], now["fine"]),
                     (codes.coarse, codes.sign, fine_expected))
        fine_expected = codes.fine

        # LMS, with the regressors four edges back; the coder's step and upper half are its own
        bits = (before["lms_tq"] >> 18) & 7
        step_then, upper_then, moved_then = history[-1]
        history = [(codes.step, codes.upper, bits != bits_last)] + history[:-1]
        bits_last = bits
        lms.presets = (before["fine_preset"], before["pos_preset"], before["neg_preset"])
        lms.shift, lms.loop_sign = before["lms_shift"], before["loop_sign"]
        lms.fine_offset = before["fine_offset"]
        if before["lms_load"]:
            lms.load()
        elif not before["lms_enable"]:
            lms.hold()
        else:
            lms.clock(before["lms_error"], step_then, upper_then, moved_then, before_lms)
        before_lms = (before["lms_error"], step_then)
        result.check("lms", k, "gains, settled, failed",
                     (now["fine_gain"], now["gain_pos"], now["gain_neg"], now["settled"], now["failed"]),
                     (*lms.gains(), int(lms.settled), int(lms.failed)))

        # spread and feed-forward
        spread.step, spread.half_period = before["spread_step"], before["spread_half"]
        spread.enabled = bool(before["spread_enable"])
        spread.clock()
        result.check("spread", k, "offset", now["offset"], spread.magnitude)
        step = model.word_offset(now["word"], now["training_offset"], now["training"], now["acquisition"])
        shift = step - now["offset"]
        result.check("spread", k, "word_out", now["word_out"],
                     (now["word"] + shift + now["spread_probe"]) & ((1 << 30) - 1))
        shift_before = model.word_offset(before["word"], before["training_offset"], before["training"],
                                         before["acquisition"]) - before["offset"]
        result.check("spread", k, "feed_forward", now["ff_out"],
                     model.feedforward_of(shift_before, before["spread_dco_gain"]))

        # lock detect
        detector.lock_count = before["lock_count"]
        if before["ref_stopped"]:
            detector.clock(0, False)
        else:
            detector.clock(before["lock_error"], bool(before["lock_valid"]), bool(before["lock_hold"]))
        result.check("lock detect", k, "lock_fb", now["lock_fb"], int(detector.lock))

        # gain measurements
        correlator.clock(bool(before["measure_tdc"]), before["error"])
        result.check("tdc gain", k, "dither, done, measured", (now["dither"], now["tdc_done"], now["tdc_measured"]),
                     (correlator.dither, int(correlator.done), correlator.measured))
        level_integral = -before["integral"] if before["loop_sign"] else before["integral"]
        probe.clock(bool(before["measure_dco"]), level_integral)
        result.check("dco gain", k, "probe, done, measured", (now["probe"], now["dco_done"], now["dco_measured"]),
                     (probe.probe, int(probe.done), probe.measured))
    return result


STATE_ORDER = [0, 1, 2, 3, 4, 5, 7, 8, 6, 7, 9, 10]


def state_lengths(changes, period):
    """Reference cycles spent in each state, from (time, state) changes in order."""
    return [(state, round((changes[i + 1][0] - time) / period)) for i, (time, state) in enumerate(changes[:-1])]
