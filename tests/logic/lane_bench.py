"""Shared parts of the logic bench."""
import json
import os
import sys
import time
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, Lock, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import standin_training  # noqa: E402

WIRES = 16
UI_S = 5e-10

# Receive registers
CONTROL, STATUS, OFFSET_FLAGS, WIRE_FLAGS, CTLE, TIMEOUT, CLOCK_EDGES = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
COARSE_FLAGS = 0x1C
DELAY, TRIM, ALIGN, WINDOW, COARSE = 0x40, 0x80, 0xC0, 0x100, 0x140
COARSE_NONE = 16

# Transmit registers and modes
MODE = 0x00
MISSION, PRBS, FRAMING = 0, 1, 2

# Sequencer states
STATE_CLOCK = 1
STATE_ALIGN = 9


def model_source():
    """The model the bench closes its loops around: model.training at a corner's parameters, else the stand-in."""
    if os.environ.get("ARMORLANE_STANDIN") == "1":
        return "standin"
    try:
        import model.training  # noqa: F401
    except ImportError:
        return "standin"
    return "model"


def make_receiver(seed, skew_s=None, offsets_v=None, standin=None, parameters=None, standin_only=False,
                  ctle_code=None, common_offsets_v=None):
    """A Receiver: model.training's at a corner's parameters when it exists, else the stand-in from typed values.

    Parameters come from the argument or from ARMORLANE_PARAMETERS (a parameters JSON). Named parameters with no
    model to read them are an error, so a run never falls back to the stand-in unnoticed. A case that needs a
    made-up trim curve asks for the stand-in alone. offsets_v moves each slicer's threshold on the model and its input
    on the stand-in; common_offsets_v adds to both slicers' input of a wire on either."""
    parameters = None if standin_only else parameters or os.environ.get("ARMORLANE_PARAMETERS")
    if isinstance(parameters, dict) and "standin" in parameters:
        standin, parameters = parameters["standin"], None
    if parameters:
        if model_source() != "model":
            raise RuntimeError("corner parameters given, but model/training.py is not there to read them")
        from model.link import Link
        from model.training import Receiver
        link = Link.from_parameters(parameters)
        return Receiver(link, wires=WIRES, seed=seed, skew_s=skew_s, offsets_v=offsets_v, ctle_code=ctle_code,
                        common_offsets_v=common_offsets_v)
    link = standin_training.StandinLink(**(standin or default_standin(seed)))
    return standin_training.Receiver(link, wires=WIRES, seed=seed, skew_s=skew_s, offsets_v=offsets_v,
                                     common_offsets_v=common_offsets_v)


def coarse_step_v(receiver):
    """Step of one coarse unit at the slicer, on the model or on the stand-in."""
    step = getattr(receiver, "coarse_step", None)
    return receiver.link.coarse_step_v if step is None else step


def receiver_source():
    """What the cases ran on, for their records."""
    return "model" if os.environ.get("ARMORLANE_PARAMETERS") else "standin"


def default_standin(seed):
    """Eye windows of 20 to 36 codes centred between codes 55 and 75, a carry step of 2 mV."""
    rng = np.random.default_rng(seed)
    return {"eye_centre": rng.uniform(55, 75, WIRES), "eye_width": rng.uniform(20, 36, WIRES),
            "carry_v": 2.0e-3}


class FaultyWires:
    """Wire faults laid over any receiver: stuck wires and closed eyes."""

    def __init__(self, receiver, stuck=None, closed=(), seed=0):
        self.receiver = receiver
        self.stuck = dict(stuck or {})
        self.closed = list(closed)
        self.rng = np.random.default_rng(seed + 1000)

    def step(self, sent, delay_codes, trims, calibration=False, coarse=None):
        received = self.receiver.step(sent, delay_codes, trims, calibration, coarse)
        if not calibration:
            for wire in self.closed:
                received[wire] = self.rng.integers(0, 2, 8, dtype=np.uint8)
        for wire, value in self.stuck.items():
            received[wire] = value
        return received

    def eye_codes(self, wire):
        if wire in self.stuck or wire in self.closed:
            return None
        return self.receiver.eye_codes(wire)

    def inside_eye(self, wire, code):
        if wire in self.stuck or wire in self.closed:
            return False
        return self.receiver.inside_eye(wire, code)


def delay_step_s(receiver):
    """Delay line step of the corner's parameters, or of the stand-in."""
    for variable in ("ARMORLANE_PARAMETERS", "ARMORLANE_TRAIN_PARAMETERS"):
        path = os.environ.get(variable)
        if path:
            parameters = json.loads(Path(path).read_text())
            if "clock" in parameters:
                return float(parameters["clock"]["delay_step_s"])
    inner = getattr(receiver, "receiver", receiver)
    return float(getattr(getattr(inner, "link", None), "delay_step_s", 7e-12))


def slice_error_counts(dut, wires):
    """Each wire slice's error counter, by wire."""
    return np.array([dut.rx.wires[wire].slice.error_count.value.to_unsigned() for wire in wires])


def fields(value, width, count):
    return np.array([(value >> (width * i)) & ((1 << width) - 1) for i in range(count)], dtype=int)


def pack_fields(values, width):
    return sum(int(v) << (width * i) for i, v in enumerate(values))


class Lane:
    """Both ends around a receiver model, one model step per 250 MHz cycle."""

    def __init__(self, dut, receiver, trace=False):
        self.dut = dut
        self.receiver = receiver
        self.trace = [] if trace else None
        self.counting = False
        self.window_errors = np.zeros(WIRES, dtype=int)
        self.violations = []
        self.cycles = 0
        self.python_s = 0.0
        self.rx_lock = Lock()
        self.tx_lock = Lock()
        self.after_framing = PRBS
        self.after_calibration = None
        self.framing_delay_ns = 0
        self.crossings_before = int(dut.crossing_violations.value)

        # Each demux clock moves with its delay code by the model's step
        dut.code_step_fs.value = int(round(delay_step_s(receiver) * 1e15))

    # APB
    async def _apb(self, prefix, address, data=None):
        dut = self.dut
        sel, enable, write = (getattr(dut, f"{prefix}_{name}") for name in ("psel", "penable", "pwrite"))
        await RisingEdge(dut.pclk)
        getattr(dut, f"{prefix}_paddr").value = address
        write.value = int(data is not None)
        getattr(dut, f"{prefix}_pwdata").value = 0 if data is None else data
        sel.value = 1
        await RisingEdge(dut.pclk)
        enable.value = 1
        await RisingEdge(dut.pclk)
        value = getattr(dut, f"{prefix}_prdata").value
        sel.value = 0
        enable.value = 0
        write.value = 0
        return None if data is not None else value.to_unsigned()

    async def rx_write(self, address, data):
        async with self.rx_lock:
            await self._apb("rx", address, data)

    async def rx_read(self, address):
        async with self.rx_lock:
            return await self._apb("rx", address)

    async def tx_mode(self, mode):
        async with self.tx_lock:
            await self._apb("tx", MODE, mode)

    # Reset, with or without the forwarded clock
    async def reset(self, forward_clock=True, phases_ps=None):
        dut = self.dut
        dut.forward_clock.value = int(forward_clock)
        if phases_ps is not None:
            dut.phase_ps.value = pack_fields(phases_ps, 13)
        dut.reset_n.value = 0
        await ClockCycles(dut.pclk, 4)
        dut.reset_n.value = 1
        await ClockCycles(dut.pclk, 8)

    # The far end's software: framing while the receiver asks for it
    async def far_end(self):
        dut = self.dut
        while True:
            await dut.framing_wanted.value_change
            wanted = dut.framing_wanted.value == 1
            if wanted and self.framing_delay_ns:
                await Timer(self.framing_delay_ns, unit="ns")
            await self.tx_mode(FRAMING if wanted else self.after_framing)

    # One model step per 250 MHz cycle, and the one-step rule on every cycle
    async def loop(self):
        dut = self.dut
        before = None
        last_change = np.full(WIRES, -10)
        while True:
            await RisingEdge(dut.ck250)
            begun = time.perf_counter()
            self.cycles += 1
            sent_bytes = dut.tx_bytes.value.to_unsigned().to_bytes(WIRES, "little")
            sent = np.unpackbits(np.frombuffer(sent_bytes, dtype=np.uint8), bitorder="little").reshape(WIRES, 8)
            codes = fields(dut.delay_code.value.to_unsigned(), 7, WIRES)
            trims = fields(dut.trims.value.to_unsigned(), 6, 2 * WIRES).reshape(WIRES, 2)
            coarse = fields(dut.coarse.value.to_unsigned(), 5, WIRES)
            calibration = dut.cal.value == 1

            if before is not None:
                moved = codes != before
                jump = np.abs(codes - before) > 1
                twice = moved & (last_change == self.cycles - 1)
                for wire in np.flatnonzero(jump | twice):
                    self.violations.append((self.cycles, int(wire), int(before[wire]), int(codes[wire])))
                last_change[moved] = self.cycles
            before = codes

            received = self.receiver.step(sent, codes, trims, calibration, coarse)
            packed = np.packbits(received.reshape(-1), bitorder="little").tobytes()
            dut.feed.value = int.from_bytes(packed, "little")

            # Trace: codes each word clock, and the error count of each finished window
            if self.trace is not None and self.cycles % 2 == 0:
                counting = dut.rx.count_enable.value == 1
                if self.counting and not counting:
                    self.window_errors = slice_error_counts(dut, range(WIRES))
                self.counting = counting
                self.trace.append((self.cycles * 4.0, codes, trims.copy(), self.window_errors, int(calibration),
                                   coarse))
            self.python_s += time.perf_counter() - begun

    # The far end's mode once calibration ends, for a far end that is late to send PRBS7
    async def after_calibration_mode(self):
        dut = self.dut
        while dut.cal.value != 1:
            await RisingEdge(dut.ck125)
        while dut.cal.value == 1:
            await RisingEdge(dut.ck125)
        self.dut._log.info("calibration ended: the far end sends mode %d", self.after_calibration)
        await self.tx_mode(self.after_calibration)

    def start(self, cocotb):
        cocotb.start_soon(self.loop())
        cocotb.start_soon(self.far_end())

    # Training through the registers
    async def train(self, skip_cal=False, skip_deskew=False, poll=64, limit=40000, full=True, mode=PRBS):
        """Training with the far end in mode; a far end not yet in PRBS7 switches to it once calibration ends."""
        await self.tx_mode(mode)
        if mode != PRBS:
            self.after_calibration = PRBS
            cocotb.start_soon(self.after_calibration_mode())
        await self.rx_write(CONTROL, 1 | (int(skip_cal) << 1) | (int(skip_deskew) << 2))
        waited = 0
        while waited < limit:
            await ClockCycles(self.dut.pclk, poll)
            waited += poll
            status = await self.rx_read(STATUS)
            if not status & 0x10 and (status & 0x20 or status & 0x40):
                return await self.results(status, full=full)
        return await self.results(await self.rx_read(STATUS), finished=False, full=full)

    async def results(self, status, finished=True, full=True):
        out = {"finished": finished, "status": status, "busy": bool(status & 0x10), "done": bool(status & 0x20),
               "timed_out": bool(status & 0x40), "clock_present": bool(status & 0x80),
               "aligned": bool(status & 0x100), "timeout_state": (status >> 12) & 0xF,
               "offset_flags": await self.rx_read(OFFSET_FLAGS), "coarse_flags": await self.rx_read(COARSE_FLAGS)}
        wire_flags = await self.rx_read(WIRE_FLAGS)
        out["window_flags"] = wire_flags & 0xFFFF
        out["align_flags"] = wire_flags >> 16
        if not full:
            return out
        out["delay"] = [await self.rx_read(DELAY + 4 * w) for w in range(WIRES)]
        trims = [await self.rx_read(TRIM + 4 * w) for w in range(WIRES)]
        out["trims"] = [(t & 0x3F, (t >> 8) & 0x3F) for t in trims]
        out["coarse"] = [await self.rx_read(COARSE + 4 * w) & 0x1F for w in range(WIRES)]
        alignment = [await self.rx_read(ALIGN + 4 * w) for w in range(WIRES)]
        out["rotation"] = [a & 0xF for a in alignment]
        out["word_delay"] = [(a >> 4) & 3 for a in alignment]
        windows = [await self.rx_read(WINDOW + 4 * w) for w in range(WIRES)]
        out["window"] = [(v & 0x7F, (v >> 8) & 0xFF) for v in windows]
        return out

    async def restore(self, delay_codes, trims, coarse=None):
        """Write stored codes for a training that skips both searches; coarse codes at no correction unless given."""
        coarse = [COARSE_NONE] * WIRES if coarse is None else coarse
        for wire in range(WIRES):
            await self.rx_write(DELAY + 4 * wire, int(delay_codes[wire]))
            await self.rx_write(TRIM + 4 * wire, int(trims[wire][0]) | (int(trims[wire][1]) << 8))
            await self.rx_write(COARSE + 4 * wire, int(coarse[wire]))

    # Whole 256-bit words through the lane in mission mode
    async def bus_check(self, words, seed, settle=24):
        dut = self.dut
        self.after_framing = MISSION
        await self.tx_mode(MISSION)
        rng = np.random.default_rng(seed)
        sent, received, valid = [], [], []
        for _ in range(words + settle):
            await RisingEdge(dut.ck125)
            received.append(dut.rx_data.value.to_unsigned())
            valid.append(dut.rx_valid.value == 1)
            word = int.from_bytes(rng.integers(0, 256, 32, dtype=np.uint8).tobytes(), "little")
            dut.tx_data.value = word
            sent.append(word)
        compared = list(range(settle, settle + words))
        for latency in range(1, settle):
            if all(valid[k] and received[k] == sent[k - latency] for k in compared):
                return {"match": True, "latency_words": latency, "words": words}
        mismatched = [w for w in range(WIRES)
                      if not any(all(((received[k] ^ sent[k - latency]) >> (16 * w)) & 0xFFFF == 0
                                     for k in compared) for latency in range(1, settle))]
        return {"match": False, "latency_words": None, "words": words, "wires_without_match": mismatched,
                "valid": all(valid[k] for k in compared)}


def eye_centres(receiver):
    centres = []
    for wire in range(WIRES):
        window = receiver.eye_codes(wire)
        centres.append(64 if window is None else (window[0] + window[1]) // 2)
    return centres


def write_json(name, content):
    folder = os.environ.get("ARMORLANE_OUTPUT")
    if folder:
        Path(folder, name).write_text(json.dumps(content, indent=1, default=str))
