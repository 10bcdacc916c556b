#!/usr/bin/env python3
import heapq
import itertools
import math
import os
import re
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

import simulate
from measure import edge_times, read_waveforms

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import calibration  # noqa: E402

KIT_LIBRARY = simulate.KIT_LIBRARY
KIT_CELLS = ('sky130_fd_sc_hd__buf_1', 'sky130_fd_sc_hd__buf_2', 'sky130_fd_sc_hd__clkbuf_4',
             'sky130_fd_sc_hd__inv_1')
SPICEINIT = ('set ngbehavior=hsa', 'set ng_nomodcheck')

TAPS = 32
HALF_TAPS = 16
DCO_PERIOD_PS = 1250.0
COARSE_PROBES = 16
BISECTIONS = 5
SOURCE_OHMS = 100


class BenchError(RuntimeError):
    pass


# measurement arithmetic

def tap_steps(delays):
    if len(delays) != TAPS:
        raise BenchError(f'expected {TAPS} tap delays, got {len(delays)}')
    for value in delays:
        if not isinstance(value, (int, float)) or value != value or value <= 0:
            raise BenchError(f'bad tap delay {value!r}')
    return [later - earlier for earlier, later in zip(delays, delays[1:])]


def step_extremes(delays):
    steps = tap_steps(delays)
    return min(steps), max(steps)


def sampling_offset(divdel_edge, clock_edge, period):
    """Time from a divdel edge to the next sampling edge, in [0, period)."""
    return (clock_edge - divdel_edge) % period


def window_from_samples(offsets, din, period):
    """Width of the offsets that read din = 1, the offset at which din falls, and the
    gap between the two samples around that fall.

    A later divdel edge gives a smaller offset, so din falls at the low end of the
    run of ones. The ones must form one run around the circle, and each boundary is
    placed halfway between the samples on either side of it.
    """
    if len(offsets) != len(din) or len(offsets) < 4:
        raise BenchError('too few window samples')
    if any(bit not in (0, 1) for bit in din):
        raise BenchError('din samples must be 0 or 1')
    pairs = sorted((offset % period, bit) for offset, bit in zip(offsets, din))
    phases = [phase for phase, _ in pairs]
    bits = [bit for _, bit in pairs]
    count = len(bits)
    rises = [index for index in range(count) if bits[index - 1] == 0 and bits[index] == 1]
    falls = [index for index in range(count) if bits[index - 1] == 1 and bits[index] == 0]
    if len(rises) != 1 or len(falls) != 1:
        raise BenchError(f'din is not one run of ones over the period ({len(rises)} runs)')

    def boundary(index):
        previous = phases[index - 1] - (period if index == 0 else 0)
        return (previous + phases[index]) / 2, phases[index] - previous

    low, gap = boundary(rises[0])
    high, _ = boundary(falls[0])
    width = (high - low) % period
    fall_offset = (low + period / 2) % period - period / 2
    return width, fall_offset, gap


def edge_shift(edges_on, edges_off):
    if not edges_on or len(edges_on) != len(edges_off):
        raise BenchError('fb edges missing or unpaired between helper states')
    return max(abs(on - off) for on, off in zip(edges_on, edges_off))


# ngspice output

NUMBER = r'[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?'


def numbers(text, label, count):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == label:
            if len(fields) != count + 1 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise BenchError(f'garbled line: {line.strip()}')
            rows.append([float(field) for field in fields[1:]])
    return rows


def parse_taps(text):
    """Tap delays in ps from 'tap CODE T_IN T_OUT' lines (seconds)."""
    delays = {}
    for code, start, end in numbers(text, "bench_tap", 3):
        if start <= 0 or end <= start:
            raise BenchError(f'measure failed at code {code:g}')
        delays[int(code)] = (end - start) * 1e12
    if sorted(delays) != list(range(TAPS)):
        raise BenchError(f'tap delays missing, have codes {sorted(delays)}')
    return [delays[code] for code in range(TAPS)]


def parse_window(text, period_ps, count=COARSE_PROBES + 2 * BISECTIONS):
    """Sampling offsets, din bits and retiming flop bits from the probe lines.

    A probe line reads 'bench_probe DELAY T_DIVDEL DIN FB' (seconds, volts). FB is
    read half a period after the first sampling edge past T_DIVDEL - period / 4.
    A probe right at a boundary can still be regenerating then, so levels are
    taken against half the supply, as the probe loop does when it bisects.
    """
    clocks = numbers(text, 'bench_clock', 2)
    if len(clocks) != 1 or clocks[0][0] <= 0:
        raise BenchError('sampling edge not measured')
    clock_edge, supply = clocks[0][0] * 1e12, clocks[0][1]
    offsets, din_bits, retime_offsets, retime_bits = [], [], [], []
    for _, divdel, din, fb in numbers(text, 'bench_probe', 4):
        if divdel <= 0 or min(din, fb) < -0.1 * supply:
            raise BenchError('window probe failed')
        offset = sampling_offset(divdel * 1e12, clock_edge, period_ps)
        offsets.append(offset)
        din_bits.append(1 if din > supply / 2 else 0)
        retime_offsets.append(offset if offset < 0.75 * period_ps else offset - period_ps)
        retime_bits.append(1 if fb > supply / 2 else 0)
    if len(offsets) != count:
        raise BenchError(f'{len(offsets)} window probes')
    return offsets, din_bits, retime_offsets, retime_bits


def setup_point(offsets, bits):
    """Offset at which a flop starts to sample the new divdel level, and the gap
    between the two samples around it.

    Bits must read 0 below the point and 1 above it, with no other change.
    """
    if len(offsets) != len(bits) or len(offsets) < 2:
        raise BenchError('too few flop samples')
    pairs = sorted(zip(offsets, bits))
    ordered = [bit for _, bit in pairs]
    if ordered != sorted(ordered) or ordered[0] != 0 or ordered[-1] != 1:
        raise BenchError('the flop does not switch once across the samples')
    first_one = ordered.index(1)
    below, above = pairs[first_one - 1][0], pairs[first_one][0]
    return (below + above) / 2, above - below


def setup_offset(point, gap, other_point, other_gap):
    """Bound on the distance between two setup points found by probing."""
    return abs(point - other_point) + (gap + other_gap) / 2


def parse_shift(text):
    edges = {}
    for state, rise, fall in numbers(text, "bench_fb", 3):
        if rise <= 0 or fall <= rise:
            raise BenchError('fb edge not measured')
        edges[int(state)] = [rise * 1e12, fall * 1e12]
    if sorted(edges) != [0, 1]:
        raise BenchError('fb edges missing for a helper state')
    return edge_shift(edges[1], edges[0])


# run set-up

def kit_cells(names, pdk_root):
    try:
        return simulate.kit_cells(names, Path(pdk_root) / KIT_LIBRARY)
    except ValueError as error:
        raise BenchError(str(error)) from None


def prepare(workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    pdk_root = os.environ.get('PDK_ROOT')
    if not pdk_root:
        raise BenchError('PDK_ROOT is not set')
    # runs already under way read these files, so they are written only when they change
    cells = kit_cells(KIT_CELLS, pdk_root)
    library = workdir / 'kit_cells.spice'
    if not library.exists() or library.read_text() != cells:
        library.write_text(cells)
    init = workdir / '.spiceinit'
    lines = init.read_text().splitlines() if init.exists() else []
    missing = [line for line in SPICEINIT if line not in lines]
    if missing:
        init.write_text('\n'.join(lines + missing) + '\n')
    return workdir


class Slots:
    """Room for a fixed number of simulations at once. A waiting run with a lower
    rank goes first, then the earliest."""

    def __init__(self, count):
        self.free = count
        self.queue = []
        self.tickets = itertools.count()
        self.awaited = 0
        self.condition = threading.Condition()

    @contextmanager
    def gathered(self, count):
        """Hold back the next count runs until all of them are queued, so that they
        start in order of rank and not in the order their threads came."""
        with self.condition:
            self.awaited = count
        try:
            yield
        finally:
            self.release()

    def release(self):
        with self.condition:
            self.awaited = 0
            self.condition.notify_all()

    @contextmanager
    def held(self, rank=0):
        entry = (rank, next(self.tickets))
        with self.condition:
            heapq.heappush(self.queue, entry)
            if self.awaited:
                self.awaited -= 1
                self.condition.notify_all()
            while self.awaited or not self.free or self.queue[0] != entry:
                self.condition.wait()
            heapq.heappop(self.queue)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


SIMULATORS = 3
SLOTS = Slots(SIMULATORS)


def run_ngspice(workdir, name, deck, rank=0):
    (workdir / f'{name}.sp').write_text(deck)
    with SLOTS.held(rank), simulate.simulator_slot():
        result = subprocess.run(['ngspice', '-b', f'{name}.sp'], cwd=workdir,
                                capture_output=True, text=True)
    (workdir / f'{name}.log').write_text(result.stdout + result.stderr)
    if result.returncode != 0 or 'bench done' not in result.stdout:
        raise BenchError(f'ngspice failed on {name}, see {name}.log in {workdir}')
    return result.stdout


def driven(name, source, node, cell='sky130_fd_sc_hd__buf_1'):
    return (f'v{name} {name}_source 0 {source}\n'
            f'r{name} {name}_source {name}_drive {SOURCE_OHMS}\n'
            f'x{name} {name}_drive 0 0 vdd vdd {node} {cell}\n')


def preamble(title, header, netlist):
    return f'''* {title}
.include "{header}"
.include "{netlist}"
.include "kit_cells.spice"
.csparam supply={{vdd}}
vsup vdd 0 {{vdd}}
'''


WIRES = '''
* wire estimates beside the retime cell
cw_fb fb 0 10f ; 100 um to the tdc
cw_din din 0 15f ; 150 um to the logic
'''

LOADS = WIRES + '''
* tdc stop input and synchroniser
xstop0 fb 0 0 vdd vdd stop0 sky130_fd_sc_hd__inv_1
xstop1 fb 0 0 vdd vdd stop1 sky130_fd_sc_hd__inv_1
xstop2 fb 0 0 vdd vdd stop2 sky130_fd_sc_hd__inv_1
xsync din 0 0 vdd vdd sync sky130_fd_sc_hd__inv_1
.options method=trap noinit klu
'''


# dtc sweep

def dtc_deck(header, netlist):
    deck = preamble('dtc tap sweep', header, netlist)
    deck += '\n* divider output stage\n' + driven('in', 'pulse(0 {vdd} 0.3n 100p 100p 2.5n 20n)', 'in', 'sky130_fd_sc_hd__buf_2')
    deck += '\n* code bits from the logic\n'
    for bit in range(4):
        deck += driven(f'code{bit}', 'dc 0', f'code{bit}')
    deck += driven('code4', 'pwl(0 0 100n 0)', 'code4')
    deck += '\n* dco clock held, helpers off\n'
    deck += driven('clk', 'dc 0', 'clk_b', 'sky130_fd_sc_hd__buf_2')
    deck += driven('help', 'dc 0', 'helper_en')
    deck += '''
xdtc in code0 code1 code2 code3 code4 early late vdd 0 dtc
xcell early late code4 clk_b helper_en fb din vdd 0 retime_cell
''' + LOADS
    # Each run measures code c on the early half, then flips code4 between the two
    # edges and measures code c + 16 on the late half.
    deck += '''
.control
set num_threads=1
save v(in) v(xdtc.tap0) v(xdtc.tap4) v(xcell.divdel)

* vectors made before the first analysis live on across the runs
let half = supply / 2
let code = 0
let pace = 0
let guess = 0
let level = 0
let late_code = 0
let t_switch = 0
let t_switched = 0
let t_stop = 0

* pace of the line from taps 0 and 4
tran 2p 3n 0 20p
let t_first = -1
let t_fourth = -1
let t_early = -1
meas tran t_first when v(xdtc.tap0)=$&half fall=1
meas tran t_fourth when v(xdtc.tap4)=$&half fall=1
meas tran t_early when v(xcell.divdel)=$&half rise=1
if t_first lt 0 or t_fourth lt 0 or t_early lt 0
  echo "pace failed"
  quit
end
let pace = (t_fourth - t_first) / 4
let guess = t_early

while code lt 16
  let level = (code - 2 * floor(code / 2)) * supply
  alter vcode0 dc = $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * supply
  alter vcode1 dc = $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * supply
  alter vcode2 dc = $&level
  let level = floor(code / 8) * supply
  alter vcode3 dc = $&level
  let t_switch = guess + 6 * pace
  let t_switched = t_switch + 100p
  alter @vcode4[pwl] = [ 0 0 $&t_switch 0 $&t_switched $&supply ]
  let t_stop = guess + 20 * pace + 300p
  tran 2p $&t_stop 0 20p
  let t_in = -1
  let t_early = -1
  let t_late = -1
  meas tran t_in when v(in)=$&half rise=1
  meas tran t_early when v(xcell.divdel)=$&half rise=1
  meas tran t_late when v(xcell.divdel)=$&half rise=2
  if t_early gt t_switch
    let t_early = -1
  end
  if t_late lt t_switch
    let t_late = -1
  end
  let late_code = code + 16
  echo "bench_tap $&code $&t_in $&t_early"
  echo "bench_tap $&late_code $&t_in $&t_late"
  if t_early gt 0
    let guess = t_early + pace
  else
    let guess = guess + pace
  end
  let code = code + 1
end
echo "bench done"
.endc
.end
'''
    return deck


def measure_dtc(header, netlist, workdir):
    """Delays in ps from `in` to divdel for codes 0 to 31."""
    workdir = prepare(workdir)
    return parse_taps(run_ngspice(workdir, 'dtc_sweep', dtc_deck(header, netlist)))


# helper window at one dco period

class WindowProbes:
    """How the window deck probes: coarse probes over the period, bisections at each
    end of the run of ones, the clk_b buffer, when din is read and the run stopped
    after the divdel edge, and the largest time step."""

    def __init__(self, coarse=COARSE_PROBES, bisections=BISECTIONS, clock_cell='sky130_fd_sc_hd__buf_2',
                 read_after=2.2e-9, stop_after=3e-9, step='10p'):
        self.coarse, self.bisections = coarse, bisections
        self.clock_cell, self.step = clock_cell, step
        self.read_after, self.stop_after = read_after, stop_after
        self.count = coarse + 2 * bisections


# The calibration bench buffers clk_b as its sweeps do, and reads din after H2's delayed
# clock has passed both edges of the pulse, as the logic reads it late in the cycle. A
# 20 ps step with these probes moved the window and the din fall by less than 3 ps from
# a 10 ps step with 16 coarse probes and 5 bisections. Each probe runs 6 ns past the early
# edge, because din is read 4.5 ns after divdel, which follows that edge by 0.53 ns at ss and
# -40 C.
CALIBRATION_PROBES = WindowProbes(10, 4, 'sky130_fd_sc_hd__clkbuf_4', 4.5e-9, 6e-9, '20p')


def window_deck(header, netlist, period_ps, probes=None):
    probes = probes or WindowProbes()
    period = period_ps * 1e-12
    deck = preamble('helper window', header, netlist)
    deck += '\n* dco falling edge\n'
    deck += driven('clk', f'pulse(0 {{vdd}} 0.2n 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})',
                   'clk_b', probes.clock_cell)
    deck += '\n* dtc outputs and controls\n'
    deck += driven('early', 'pulse(0 {vdd} 2n 100p 100p 2.5n 20n)', 'early')
    deck += driven('late', 'dc 0', 'late')
    deck += driven('sel', 'dc 0', 'sel')
    deck += driven('help', 'dc {vdd}', 'helper_en')
    deck += '''
xcell early late sel clk_b helper_en fb din vdd 0 retime_cell
''' + LOADS
    # A probe places one divdel edge and reads din after the delayed clock of H2.
    # The coarse probes cover one period; bisection then closes on both ends of the run of ones.
    deck += f'''
.control
set num_threads=1
save v(xcell.divdel) v(clk_b) v(din) v(fb)

* vectors made before the first analysis live on across the runs
let half = supply / 2
let period = {period:.6g}
let spacing = period / {probes.coarse}
let first_delay = 2n
let probe = 0
let bit = 0
let bit_first = -1
let bit_last = -1
let rise_low = -1
let fall_low = -1
let delay = 0
let t_stop = 0
let t_read = 0
let clock_edge = 0
let source_delay = 0
let edge = 0
let low = 0
let low_bit = 0
let high = 0
let step = 0
let state = 1
let level = 0

while probe lt {probes.coarse}
  let delay = first_delay + probe * spacing
  alter @vearly[pulse] = [ 0 $&supply $&delay 100p 100p 2.5n 20n ]
  let t_stop = delay + {probes.stop_after:.4g}
  tran 2p $&t_stop 0 {probes.step}
  let t_divdel = -1
  let t_clock = -1
  meas tran t_divdel when v(xcell.divdel)=$&half rise=1
  meas tran t_clock when v(clk_b)=$&half rise=1
  let t_read = t_divdel + {probes.read_after:.4g}
  let din_level = -1
  meas tran din_level find v(din) at=$&t_read
  let t_read = t_clock + period * (ceil((t_divdel - period / 4 - t_clock) / period) + 0.5)
  let fb_level = -1
  meas tran fb_level find v(fb) at=$&t_read
  echo "bench_probe $&delay $&t_divdel $&din_level $&fb_level"
  let bit = din_level gt half
  if probe eq 0
    let bit_first = bit
  end
  if probe gt 0
    if bit_last eq 0 and bit eq 1
      let rise_low = delay - spacing
    end
    if bit_last eq 1 and bit eq 0
      let fall_low = delay - spacing
    end
  end
  let bit_last = bit
  let probe = probe + 1
end
if bit_last eq 0 and bit_first eq 1
  let rise_low = first_delay + ({probes.coarse} - 1) * spacing
end
if bit_last eq 1 and bit_first eq 0
  let fall_low = first_delay + ({probes.coarse} - 1) * spacing
end
let clock_edge = t_clock
let source_delay = t_divdel - delay
echo "bench_clock $&clock_edge $&supply"

* din that reads the same at every probe has no window ends to close on
let flat = 0
if rise_low lt 0
  let flat = 1
end
if fall_low lt 0
  let flat = 1
end
if flat eq 1
  echo "bench_flat $&bit_first"
  let edge = 2
end

* ends of the window
while edge lt 2
  if edge eq 0
    let low = rise_low
    let low_bit = 0
  else
    let low = fall_low
    let low_bit = 1
  end
  if low lt 0
    echo "no din transition found"
    quit
  end
  let high = low + spacing
  let step = 0
  while step lt {probes.bisections}
    let delay = (low + high) / 2
    alter @vearly[pulse] = [ 0 $&supply $&delay 100p 100p 2.5n 20n ]
    let t_stop = delay + {probes.stop_after:.4g}
    tran 2p $&t_stop 0 {probes.step}
    let t_divdel = -1
    meas tran t_divdel when v(xcell.divdel)=$&half rise=1
    let t_read = t_divdel + {probes.read_after:.4g}
    let din_level = -1
    meas tran din_level find v(din) at=$&t_read
    let t_read = clock_edge + period * (ceil((t_divdel - period / 4 - clock_edge) / period) + 0.5)
    let fb_level = -1
    meas tran fb_level find v(fb) at=$&t_read
    echo "bench_probe $&delay $&t_divdel $&din_level $&fb_level"
    let bit = din_level gt half
    if bit eq low_bit
      let low = delay
    else
      let high = delay
    end
    let step = step + 1
  end
  let edge = edge + 1
end

* fb with the helpers on and off, divdel half a period from the sampling edge
let delay = clock_edge + 3 * period - period / 2 - source_delay
alter @vearly[pulse] = [ 0 $&supply $&delay 100p 100p 2.5n 20n ]
let t_stop = delay + 2.5n + 2 * period + 500p
while state ge 0
  let level = state * supply
  alter vhelp dc = $&level
  tran 2p $&t_stop 0 {probes.step}
  let t_rise = -1
  let t_fall = -1
  meas tran t_rise when v(fb)=$&half rise=1 td=$&delay
  meas tran t_fall when v(fb)=$&half fall=1 td=$&delay
  echo "bench_fb $&state $&t_rise $&t_fall"
  let state = state - 1
end
echo "bench done"
.endc
.end
'''
    return deck


def flat_din(text):
    """The level that din read at every probe, or None where it changed."""
    rows = numbers(text, 'bench_flat', 1)
    if not rows:
        return None
    if len(rows) != 1 or rows[0][0] not in (0, 1):
        raise BenchError('garbled flat din line')
    return int(rows[0][0])


def measure_window(header, netlist, workdir, period_ps=DCO_PERIOD_PS, probes=None):
    """Window width, din fall offset, H1 offset to the retiming flop and fb shift, in ps.
    Where din reads the same over the whole period, the width is the period or zero and
    the fall offset and H1 offset are None."""
    probes = probes or WindowProbes()
    workdir = prepare(workdir)
    text = run_ngspice(workdir, 'window', window_deck(header, netlist, period_ps, probes))
    flat = flat_din(text)
    if flat is not None:
        _, din_bits, _, _ = parse_window(text, period_ps, probes.coarse)
        if any(bit != flat for bit in din_bits):
            raise BenchError('din changed over the probes but was reported flat')
        return period_ps * flat, None, None, parse_shift(text)
    offsets, din_bits, retime_offsets, retime_bits = parse_window(text, period_ps, probes.count)
    width, fall_offset, fall_gap = window_from_samples(offsets, din_bits, period_ps)
    retime_point, retime_gap = setup_point(retime_offsets, retime_bits)
    offset = setup_offset(retime_point, retime_gap, fall_offset, fall_gap)
    return width, fall_offset, offset, parse_shift(text)


# calibration on transistors

MODULI = range(8, 17)
REFERENCE_HZ = 50e6
RESET_CYCLES = 3
LEVEL_EDGE = 100e-12
CLOCK_DELAY = 0.5e-9
# code updates in the quiet part of the divided cycle, after the pulse has left
# every tap and before the next edge, at three places taken in turn over N
UPDATE_PHASES = (0.82, 0.87, 0.92)
READ_BEFORE_UPDATE = 0.3e-9
SETTLED_AFTER_DIVDEL = 2e-9
CLEAR_BEFORE_EDGE = 0.4e-9
# the delay of one code differs by up to about 20 ps between moduli. A sweep's steps
# come out longer than the tap sweep's, which has a 20 ps time step, by about 0.05% for
# each ps that the sweep's own step exceeds it (1.5% at n = 8), so the plans stretch the
# tap delays by that much and allow 1.5 ps a code on top. A crossing that the plan
# misses costs one more short sweep.
PREDICTION_SPREAD = 15e-12
PREDICTION_DRIFT = 1.5e-12
TAP_SWEEP_STEP = 20e-12
STRETCH_PER_STEP = 0.0005 / 1e-12
# code 0 is read unless its delay, taken from the launch run, is this far clear
FIRST_DELAY_GUARD = 30e-12
SPARSE_SWEEPS = 4
SEARCH_STEPS = 3
# a first sweep stays whole up to 8 codes, the least CPU; once din has fallen away from
# a plan, sweeps are split finer, because the calibration then waits on each of them
PART_CODES = (8, 5)
# the step control strides across the dtc's edges and divdel comes late. at 30 steps a
# cycle it came 34 to 68 ps later than at 200, which moved the code at n = 16.
STEPS_PER_PERIOD = 50
SETUP_BISECTIONS = 9
SETUP_RANGE = (-50e-12, 450e-12)
SETUP_MODULUS = 8
SETUP_PERIOD = 1.25e-9
SETUP_EDGE = 2e-9
CLEAN_LEVEL = 0.2
MOST_UNDECIDED = 10
SWEEP_OPTIONS = 'method=trap klu'
PROBES = ('v(clk)', 'v(clk_b)', 'v(divout)', 'v(xcell.divdel)', 'v(din)', 'v(fb)')


class Undecided(BenchError):
    """The codes read so far do not settle what the calibration chooses. span is
    the range of delay (start, end] still in question, or None when a code is
    simply missing from the readings. found counts the crossings read below it."""

    def __init__(self, reason, span=None, found=0):
        super().__init__(reason)
        self.span = span
        self.found = found


class Irregular(BenchError):
    """din does not fall once a dco period over the codes read."""


def din_levels(time, din, read_times, supply):
    """Level of din at each read time. A read outside the record is an error."""
    time = np.asarray(time, dtype=float)
    din = np.asarray(din, dtype=float)
    if time.ndim != 1 or time.shape != din.shape or len(time) < 2:
        raise BenchError('din waveform missing or garbled')
    if not np.all(np.isfinite(din)) or not np.all(np.isfinite(time)) or not supply > 0:
        raise BenchError('din waveform is not finite')
    levels = []
    for when in read_times:
        if not time[0] <= when <= time[-1]:
            raise BenchError(f'din read at {when * 1e9:.3f} ns lies outside the record')
        levels.append(float(np.interp(when, time, din)))
    return levels


def din_per_code(time, din, read_times, supply, clean=CLEAN_LEVEL):
    """din read at each time as 0 or 1, or None where the level lies within
    clean * supply of neither rail. The logic's synchroniser resolves such a
    level to either bit, so it is left undecided here."""
    return bits_of(din_levels(time, din, read_times, supply), supply, clean)


def bits_of(levels, supply, clean=CLEAN_LEVEL):
    bits = []
    for level in levels:
        if level > (1 - clean) * supply:
            bits.append(1)
        elif level < clean * supply:
            bits.append(0)
        else:
            bits.append(None)
    return bits


def undecided_reads(readings):
    """din level of each code whose reading lay between the rails."""
    return {code: reading[4] for code, reading in readings.items()
            if len(reading) > 4 and reading[4] is not None}


def rule_code(crossings):
    """(code, failed) that the calibration sets for these falling crossings."""
    din = [0] * calibration.CODES
    for code in crossings:
        din[code - 1] = 1
    return calibration.calibrated_code(din)


def resolved_choices(readings, most=MOST_UNDECIDED):
    """(code, failed) that the calibration sets from every code read, for each way
    the undecided reads may resolve. Keys are the bits given to the undecided
    codes in ascending code order, and () when there are none."""
    missing = [code for code in range(calibration.CODES) if code not in readings]
    if missing:
        raise BenchError(f'codes {missing} were not read')
    undecided = sorted(undecided_reads(readings))
    if len(undecided) > most:
        raise BenchError(f'din lay between the rails at {len(undecided)} codes, more than {most}')
    din = [readings[code][0] for code in range(calibration.CODES)]
    choices = {}
    for bits in itertools.product((0, 1), repeat=len(undecided)):
        for code, bit in zip(undecided, bits):
            din[code] = bit
        choices[bits] = calibration.calibrated_code(din)
    return choices


def falling_interval(readings, period):
    """Where din falls, as an interval (low, high] of divdel delay taken modulo the
    period, from every pair of adjacent codes read as 1 then 0, or None."""
    pairs = [code for code in sorted(readings)
             if code - 1 in readings and readings[code - 1][0] == 1 and readings[code][0] == 0]
    if not pairs:
        return None
    low, high = readings[pairs[0] - 1][1], readings[pairs[0]][1]
    for code in pairs[1:]:
        turns = round((readings[code - 1][1] - low) / period)
        low = max(low, readings[code - 1][1] - turns * period)
        high = min(high, readings[code][1] - turns * period)
    if low >= high:
        raise Irregular('the crossings read do not repeat at the dco period')
    return low, high


def holds_no_fall(interval, start, end, period):
    """True when din cannot fall for a delay in (start, end]."""
    low, high = interval
    first = math.floor((start - high) / period)
    last = math.ceil((end - low) / period)
    return not any(low + turn * period < end and high + turn * period > start
                   for turn in range(first, last + 1))


def judged_code(readings, first_delay, period):
    """(code, failed) that the calibration chooses stepping the code from 0, judged
    from din and the divdel delay at the codes read.

    din depends only on where the divdel edge falls within the dco period and is 1
    over one run of it, so din can fall between two codes only where the delay
    passes the point at which it fell between two adjacent codes read, or that
    point a whole number of periods on. Delays grow with the code, so codes that
    were not read hold no crossing when the delays around them leave no room for
    such a point. first_delay is the least delay that code 0 can have when it was
    not read. Raises Undecided when the readings leave the choice open.
    """
    codes = sorted(readings)
    for code in codes:
        din, delay = readings[code][:2]
        if din not in (0, 1) or not math.isfinite(delay):
            raise BenchError(f'reading {readings[code]!r} at code {code}')
    if any(readings[later][1] <= readings[earlier][1] for earlier, later in zip(codes, codes[1:])):
        raise Irregular('divdel delays do not grow with the code')
    interval = falling_interval(readings, period)
    if interval is None:
        raise Undecided('no crossing read yet')
    previous, previous_delay = 0, readings[0][1] if 0 in readings else first_delay
    crossings = []
    for code in codes:
        if code == previous + 1 and previous in readings:
            if readings[previous][0] == 1 and readings[code][0] == 0:
                crossings.append(code)
        elif code > previous and not holds_no_fall(interval, previous_delay, readings[code][1], period):
            raise Undecided(f'codes {previous + 1} to {code} were not read', (previous_delay, readings[code][1]),
                            len(crossings))
        if len(crossings) == 2:
            break
        previous, previous_delay = code, readings[code][1]
    if len(crossings) < 2 and codes[-1] != calibration.CODES - 1:
        raise Undecided(f'codes past {codes[-1]} were not read', (readings[codes[-1]][1], math.inf),
                        len(crossings))
    code, failed = rule_code(crossings)
    if not codes[0] <= code <= codes[-1]:
        raise Undecided(f'no code read on both sides of code {code}')
    return code, failed


def codes_around(delays, point):
    """The two codes whose delays lie on either side of point, or the end pair."""
    later = next((code for code, delay in enumerate(delays) if delay >= point), len(delays))
    later = min(max(later, 1), len(delays) - 1)
    return {later - 1, later}


def planned_codes(delays, fall_delay, period, spreads, first_delay):
    """Codes to read so that the calibration's choice can be judged wherever the
    crossings fall with each delay moved by up to its spread either way: both
    codes around every point where din may fall, from just below code 0 up to the
    second crossing, and the code chosen."""
    codes = set()
    reach = max(later - earlier for earlier, later in zip(delays, delays[1:])) + spreads[0]
    for sign in (-1, 0, 1):
        moved = [delay + sign * spread for delay, spread in zip(delays, spreads)]
        turns = [math.floor((delay - fall_delay) / period) for delay in moved]
        crossings = [code for code in range(1, len(moved)) if turns[code] > turns[code - 1]][:2]
        end = moved[crossings[1]] if len(crossings) == 2 else moved[-1] + reach
        # the point a period before the first crossing needs codes 0 and 1 only when
        # the crossings read will not place it clear below code 0
        top = min(moved[code] - turn * period for turn, code in enumerate(crossings)) if crossings else math.inf
        point = fall_delay + period * math.ceil((min(first_delay, moved[0]) - reach - fall_delay) / period)
        while point <= end:
            if point >= moved[0] or top + spreads[0] - period > first_delay:
                codes |= codes_around(moved, point)
            point += period
        if len(crossings) < 2:
            codes.add(len(moved) - 1)
        if crossings:
            chosen = rule_code(crossings)[0]
            if not min(codes) <= chosen <= max(codes):
                codes.add(chosen)
    return codes


def edge_at(code, readings, taps):
    """divdel edge and delay at a code, read or placed between the nearest codes
    read on either side along the measured tap delays (ps), scaled to the delays
    read. Returns (edge, delay, sampling edges of the sweep that read the lower code)."""
    if code in readings:
        delay, edge, sampling = readings[code][1:4]
        return edge, delay, sampling
    below = [known for known in readings if known < code]
    above = [known for known in readings if known > code]
    if not below or not above:
        raise BenchError(f'code {code} lies outside the codes read')
    low, high = max(below), min(above)
    low_delay, low_edge, sampling = readings[low][1:4]
    scale = (readings[high][1] - low_delay) / ((taps[high] - taps[low]) * 1e-12)
    if not scale > 0:
        raise BenchError(f'divdel delays at codes {low} and {high} do not grow')
    offset = (taps[code] - taps[low]) * 1e-12 * scale
    return low_edge + offset, low_delay + offset, sampling


def sampling_margin(divdel_edge, clock_edges, setup, period):
    """Distance in periods from a divdel edge to the nearest sampling point, which
    lies setup before a rising clk_b crossing."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    if clock_edges.size == 0 or period <= 0:
        raise BenchError('no sampling edges')
    points = clock_edges - setup
    if not points[0] - period / 2 <= divdel_edge <= points[-1] + period / 2:
        raise BenchError('divdel edge lies outside the sampled clock record')
    return float(np.min(np.abs(points - divdel_edge))) / period


def least_margin(margins):
    """The worst (least) margin and its key."""
    if not margins:
        raise BenchError('no margins')
    for key, value in margins.items():
        if not isinstance(value, float) or value != value or value < 0:
            raise BenchError(f'bad margin {value!r} at {key}')
    key = min(margins, key=margins.get)
    return margins[key], key


def worst_choice(choices, readings, taps, setup, period):
    """The least margin over the (code, failed) pairs that the resolutions choose,
    and that pair."""
    if not choices:
        raise BenchError('no calibration choice')
    margins = {}
    for code, failed in sorted(set(choices.values())):
        edge, _, sampling = edge_at(code, readings, taps)
        margins[code, failed] = sampling_margin(edge, sampling, setup, period)
    return least_margin(margins)


def sweep_stretch(period):
    """Fraction by which a sweep's delays above code 0 exceed the tap sweep's."""
    if not period > 0 or not math.isfinite(period):
        raise BenchError(f'bad period {period!r}')
    return STRETCH_PER_STEP * max(period / STEPS_PER_PERIOD - TAP_SWEEP_STEP, 0.0)


def sweep_steps(modulus, count):
    """Largest time steps in a first sweep of count codes at modulus n, which sets its CPU."""
    sweep = Sweep(modulus, [0] * count, UPDATE_PHASES[0])
    return sweep.stop / (sweep.period / STEPS_PER_PERIOD)


def predicted_delays(taps, measured):
    """Launch to divdel delay of every code: measured where a sweep has read the
    code, else the dtc tap delays (ps) from the nearest measured code below."""
    if 0 not in measured or len(taps) != calibration.CODES:
        raise BenchError('no delay measured at code 0')
    delays = []
    for code in range(calibration.CODES):
        if code in measured:
            delays.append(measured[code])
        else:
            anchor = max(known for known in measured if known < code)
            delays.append(measured[anchor] + (taps[code] - taps[anchor]) * 1e-12)
    return delays


def divdel_delays(launch_edges, divdel_edges):
    """Delay of each divdel edge after the last clock edge that precedes its launch."""
    return [edge - launch for launch, edge in zip(launch_edges, divdel_edges)]


def first_edge_cycles(modulus):
    """Rising clock edges from reset release to the first divided edge. Cell 3 of
    the divider joins the count from n = 16."""
    return 16 if modulus >= 16 else 8


class Sweep:
    """Stimulus of one calibration sweep at modulus n, one code per divided edge."""

    def __init__(self, modulus, codes, phase, period=None):
        self.modulus = modulus
        self.period = period or 1 / (modulus * REFERENCE_HZ)
        self.cycle = modulus * self.period
        self.codes = list(codes)
        if not self.codes or any(not 0 <= code < calibration.CODES for code in self.codes):
            raise BenchError(f'bad sweep codes {self.codes}')
        self.release = CLOCK_DELAY + (RESET_CYCLES + 0.4) * self.period
        first_launch = CLOCK_DELAY + (RESET_CYCLES + first_edge_cycles(modulus)) * self.period
        self.launches = [first_launch + index * self.cycle for index in range(len(self.codes))]
        self.updates = [launch + phase * self.cycle for launch in self.launches]
        self.reads = [update - READ_BEFORE_UPDATE for update in self.updates]
        self.stop = self.updates[-1] + LEVEL_EDGE

    def code_levels(self, bit, vdd):
        points = [(0.0, vdd * (self.codes[0] >> bit & 1))]
        for code, update in zip(self.codes[1:], self.updates):
            level = vdd * (code >> bit & 1)
            if level != points[-1][1]:
                points += [(update, points[-1][1]), (update + LEVEL_EDGE, level)]
        return points


def pwl(points):
    return 'pwl(' + ' '.join(f'{when:.6g} {level:.4g}' for when, level in points) + ')'


def clock_pulse(vdd, period, delay):
    return f'pulse(0 {vdd:.4g} {delay:.6g} {LEVEL_EDGE:.4g} {LEVEL_EDGE:.4g} {period / 2 - LEVEL_EDGE:.6g} {period:.6g})'


def sweep_circuit(header, netlist, vdd, sweep):
    """The divider, dtc and retime cell with every source set for one sweep. Every
    run holds the same instances in the same order, so a mismatch sample draws
    the same devices in each."""
    period = sweep.period
    levels = {'rst': [(0.0, vdd), (sweep.release, vdd), (sweep.release + LEVEL_EDGE, 0.0)],
              'slip': [(0.0, 0.0)], 'slip_dir': [(0.0, 0.0)], 'help': [(0.0, vdd)]}
    for bit in range(5):
        levels[f'n{bit}'] = [(0.0, vdd * (sweep.modulus >> bit & 1))]
        levels[f'code{bit}'] = sweep.code_levels(bit, vdd)
    lines = [f'* retime calibration sweep, n = {sweep.modulus}',
             f'.include "{header}"', f'.include "{netlist}"', '.include "kit_cells.spice"', '',
             f'vsup vdd 0 {vdd:.4g}', '', '* dco clock and its complement, each through a clock buffer',
             f'vclk clk_source 0 {clock_pulse(vdd, period, CLOCK_DELAY)}',
             f'rclk clk_source clk_drive {SOURCE_OHMS}',
             'xclk clk_drive 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4',
             '* the complement follows the same source, because a second pulse source puts',
             '* breakpoints a femtosecond off the first at n = 11 to 15, which cost thousands of steps',
             'eclkb clkb_source 0 vdd clk_source 1',
             f'rclkb clkb_source clkb_drive {SOURCE_OHMS}',
             'xclkb clkb_drive 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkbuf_4', '', '* logic outputs']
    nodes = {'help': 'helper_en'}
    for name, points in levels.items():
        lines += [f'v{name} {name}_source 0 {pwl(points)}',
                  f'r{name} {name}_source {name}_drive {SOURCE_OHMS}',
                  f'x{name} {name}_drive 0 0 vdd vdd {nodes.get(name, name)} sky130_fd_sc_hd__buf_1']
    lines += ['', 'xdivider clk rst n0 n1 n2 n3 n4 slip slip_dir divout vdd 0 divider',
              'xdtc divout code0 code1 code2 code3 code4 early late vdd 0 dtc',
              'xcell early late code4 clk_b helper_en fb din vdd 0 retime_cell',
              WIRES.strip(), '',
              '* tdc stop inputs and the din synchroniser',
              'xstop0 fb 0 0 vdd vdd stop0 sky130_fd_sc_hd__inv_1',
              'xstop1 fb 0 0 vdd vdd stop1 sky130_fd_sc_hd__inv_1',
              'xstop2 fb 0 0 vdd vdd stop2 sky130_fd_sc_hd__inv_1',
              'xsync din 0 0 vdd vdd sync sky130_fd_sc_hd__inv_1', '', f'.options {SWEEP_OPTIONS}']
    return '\n'.join(lines) + '\n'


def sweep_deck(header, netlist, vdd, sweep, name):
    deck = sweep_circuit(header, netlist, vdd, sweep)
    deck += f"""
.control
set num_threads=1
save {' '.join(PROBES)}
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p {sweep.stop:.6g} 0 {sweep.period / STEPS_PER_PERIOD:.4g}
wrdata {name}.txt {' '.join(PROBES)}
echo "bench done"
.endc
.end
"""
    return deck


def launch_deck(header, netlist, vdd):
    """Code 0 through the divider, dtc and retime cell: the delay from the launching
    clock edge to divdel, and from that edge to the next sampling edge."""
    sweep = Sweep(SETUP_MODULUS, [0], 0.5, period=SETUP_PERIOD)
    stop = sweep.launches[0] + 2e-9
    deck = sweep_circuit(header, netlist, vdd, sweep)
    deck += f"""
.control
set num_threads=1
save v(clk) v(clk_b) v(xcell.divdel)
let half = {vdd / 2:.6g}
tran 10p {stop:.6g} 0 {SETUP_PERIOD / STEPS_PER_PERIOD:.4g}
let launch_clock = -1
let first_divdel = -1
let sampling_clock = -1
meas tran launch_clock when v(clk)=$&half rise={RESET_CYCLES + first_edge_cycles(SETUP_MODULUS) + 1}
meas tran first_divdel when v(xcell.divdel)=$&half rise=1 td={sweep.release:.6g}
meas tran sampling_clock when v(clk_b)=$&half rise=1 td=$&launch_clock
echo "bench_launch $&launch_clock $&first_divdel $&sampling_clock"
echo "bench done"
.endc
.end
"""
    return deck


def parse_launch(text):
    """Delay from the launching clock edge to divdel at code 0, and how far the
    next sampling edge lies from half a period after the launch, in seconds."""
    rows = numbers(text, 'bench_launch', 3)
    if len(rows) != 1:
        raise BenchError('launch not measured')
    launch, divdel, sampling = rows[0]
    if not 0 < launch < divdel or not launch < sampling < launch + SETUP_PERIOD:
        raise BenchError('first divided edge not measured')
    return divdel - launch, sampling - launch - SETUP_PERIOD / 2


def setup_deck(header, netlist):
    """Bisection on the offset of the sampling edge after a divdel edge, with the
    retime cell alone and clk_b buffered as in the sweeps. fb rising within half a
    period of that sampling edge means the retiming flop sampled it."""
    period = SETUP_PERIOD
    low, high = SETUP_RANGE
    deck = preamble('retiming flop setup', header, netlist)
    deck += '\n* dco falling edge, buffered as in the calibration sweep\n'
    deck += driven('clk', f'pulse(0 {{vdd}} 0.2n 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})',
                   'clk_b', 'sky130_fd_sc_hd__clkbuf_4')
    deck += '\n* dtc outputs and controls\n'
    deck += driven('early', f'pulse(0 {{vdd}} {SETUP_EDGE:.4g} 100p 100p 2.5n 20n)', 'early')
    deck += driven('late', 'dc 0', 'late')
    deck += driven('sel', 'dc 0', 'sel')
    deck += driven('help', 'dc {vdd}', 'helper_en')
    deck += '\nxcell early late sel clk_b helper_en fb din vdd 0 retime_cell\n' + LOADS
    deck += f"""
.control
set num_threads=1
save v(xcell.divdel) v(clk_b) v(fb)

* vectors made before the first analysis live on across the runs
let half = supply / 2
let period = {period:.6g}
let nominal = 0
let shift = 0
let start = 0
let low = {low:.6g}
let high = {high:.6g}
let middle = 0
let step = 0
let from = 0
let t_stop = {SETUP_EDGE + 1e-9:.6g} + 2 * period
let probe_divdel = -1
let probe_clock = -1
let probe_fb = -1

tran 2p $&t_stop 0 10p
meas tran probe_divdel when v(xcell.divdel)=$&half rise=1
let from = probe_divdel - period / 2
meas tran probe_clock when v(clk_b)=$&half rise=1 td=$&from
let nominal = probe_clock - probe_divdel

while step lt {SETUP_BISECTIONS}
  let middle = (low + high) / 2
  let shift = middle - nominal
  let start = 0.2n + shift - period * floor(shift / period)
  alter @vclk[pulse] = [ 0 $&supply $&start 100p 100p {period / 2 - 100e-12:.4g} $&period ]
  tran 2p $&t_stop 0 10p
  let probe_divdel = -1
  let probe_clock = -1
  let probe_fb = -1
  meas tran probe_divdel when v(xcell.divdel)=$&half rise=1
  let from = probe_divdel - period / 2
  meas tran probe_clock when v(clk_b)=$&half rise=1 td=$&from
  meas tran probe_fb when v(fb)=$&half rise=1 td=$&probe_divdel
  echo "bench_setup $&middle $&probe_divdel $&probe_clock $&probe_fb"
  if probe_fb - probe_clock lt period / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
echo "bench done"
.endc
.end
"""
    return deck


def parse_setup(text, period):
    """Offset of the sampling edge after divdel at which the retiming flop starts
    to sample it, in seconds, from 'bench_setup OFFSET T_DIVDEL T_CLOCK T_FB' lines."""
    captured, missed = [], []
    for _, divdel, clock, fb in numbers(text, 'bench_setup', 4):
        if min(divdel, clock) <= 0 or fb <= clock:
            raise BenchError('setup probe failed')
        offset = clock - divdel
        if abs(offset) > period / 2 + 1e-12:
            raise BenchError(f'sampling edge {offset * 1e12:.0f} ps from divdel, outside the probe range')
        (captured if fb - clock < period / 2 else missed).append(offset)
    if len(captured) + len(missed) != SETUP_BISECTIONS or not captured or not missed:
        raise BenchError('setup bisection incomplete')
    if min(captured) < max(missed):
        raise BenchError('the retiming flop does not switch once across the probes')
    return (min(captured) + max(missed)) / 2


def measure_setup(header, netlist, workdir):
    text = run_ngspice(workdir, 'setup', setup_deck(header, netlist))
    return parse_setup(text, SETUP_PERIOD)


def levels_at(time, wave, times, supply, name, clean=CLEAN_LEVEL):
    bits = din_per_code(time, wave, times, supply, clean)
    if None in bits:
        raise BenchError(f'{name} is between the rails at {times[bits.index(None)] * 1e9:.3f} ns')
    return bits


def rising(waves, name, half, after=0.0):
    try:
        edges = edge_times(waves['time'], waves[name], half)
    except ValueError:
        edges = np.array([])
    return edges[edges > after]


class SweepResult:
    """Edges, readings and delays of one sweep, read from its waveforms."""

    def __init__(self, sweep, waves, supply):
        half = supply / 2
        period = sweep.period
        count = len(sweep.codes)
        clock = rising(waves, 'v(clk)', half)
        self.sampling = rising(waves, 'v(clk_b)', half)
        divided = rising(waves, 'v(divout)', half, sweep.release)
        divdel = rising(waves, 'v(xcell.divdel)', half, sweep.release)
        if len(divided) < count:
            raise BenchError(f'n = {sweep.modulus}: {len(divided)} divided edges for {count} codes')
        divided = divided[:count]
        self.launches, self.divdel = [], []
        for index, edge in enumerate(divided):
            code = sweep.codes[index]
            launch = clock[clock < edge]
            if not len(launch) or abs(launch[-1] - sweep.launches[index]) > period / 2:
                raise BenchError(f'n = {sweep.modulus}: divided edge {index} was not launched where planned')
            self.launches.append(launch[-1])
            following = divdel[(divdel > edge) & (divdel < edge + sweep.cycle)]
            if len(following) != 1:
                raise BenchError(f'n = {sweep.modulus}: {len(following)} divdel edges at code {code}')
            self.divdel.append(following[0])
            if sweep.reads[index] < following[0] + SETTLED_AFTER_DIVDEL:
                raise BenchError(f'n = {sweep.modulus}: din read too soon after divdel at code {code}')
            if index + 1 < count and sweep.updates[index] > divided[index + 1] - CLEAR_BEFORE_EDGE:
                raise BenchError(f'n = {sweep.modulus}: code {sweep.codes[index + 1]} is set too close '
                                 'to its divided edge')
        # the pulse must have left the dtc before the code changes
        if any(levels_at(waves['time'], waves['v(xcell.divdel)'], sweep.updates[:-1], supply, 'divdel')):
            raise BenchError(f'n = {sweep.modulus}: divdel is high when the code changes')
        levels = din_levels(waves['time'], waves['v(din)'], sweep.reads, supply)
        bits = bits_of(levels, supply)
        # a read between the rails plans the next sweeps against half the supply
        self.din = [int(level > half) if bit is None else bit for bit, level in zip(bits, levels)]
        self.undecided = {index: level for index, (bit, level) in enumerate(zip(bits, levels)) if bit is None}
        self.delays = divdel_delays(self.launches, self.divdel)


def run_sweep(header, netlist, vdd, workdir, sweep, name, rank=0):
    run_ngspice(workdir, name, sweep_deck(header, netlist, vdd, sweep, name), rank)
    # a step cut to a fraction of a femtosecond repeats a printed time
    waves = read_waveforms(workdir / f'{name}.txt', PROBES, merge_repeats=True)
    return SweepResult(sweep, waves, vdd)


def sweep_parts(codes, size=PART_CODES[0], most=SIMULATORS):
    """Codes in ascending runs of at most about size codes, one run per sweep and
    never more runs than can simulate at once."""
    codes = sorted(codes)
    count = min(most, math.ceil(len(codes) / size))
    bounds = [round(index * len(codes) / count) for index in range(count + 1)]
    return [codes[low:high] for low, high in zip(bounds, bounds[1:])]


class Bench:
    """The circuit under test and where it runs, for the calibration sweeps."""

    def __init__(self, header, netlist, vdd, workdir):
        self.header, self.netlist, self.vdd, self.workdir = header, netlist, vdd, workdir

    def read(self, modulus, codes, phase, name, rank=0, size=None):
        """Reading of each code, (din, delay, divdel edge, sampling edges, din level),
        where the level is None unless din lay between the rails. Plans longer than
        size codes are split into sweeps that run at once, each from its own reset."""
        if not codes:
            return {}
        parts = sweep_parts(codes, size or PART_CODES[int(rank >= 1)])
        if len(parts) == 1:
            names = [name]
        else:
            names = [f'{name}_{index}' for index in range(len(parts))]

        def sweep(part, part_name):
            return run_sweep(self.header, self.netlist, self.vdd, self.workdir,
                             Sweep(modulus, part, phase), part_name, rank)

        with ThreadPoolExecutor(len(parts)) as pool:
            results = list(pool.map(sweep, parts, names))
        readings = {}
        for part, result in zip(parts, results):
            for index, code in enumerate(part):
                readings[code] = (result.din[index], result.delays[index], result.divdel[index],
                                  result.sampling, result.undecided.get(index))
        return readings


class Planner:
    """Codes to read at one modulus, from the tap delays, the delays measured so
    far and where din was last seen to fall, and the choice judged from them."""

    def __init__(self, taps, measured, fall_offset, skew, first_delay, period, fall_spread=0.0, stretch=0.0):
        self.taps = [taps[0] + (tap - taps[0]) * (1 + stretch) for tap in taps]
        self.measured = measured
        self.period = period
        self.launch_to_sampling = period / 2 + skew
        self.fall = (self.launch_to_sampling - fall_offset) % period
        self.fall_spread = fall_spread
        self.first_delay = first_delay - FIRST_DELAY_GUARD

    def codes(self, readings, undecided=None, search=False):
        """Codes to read next: the plan from the delays known so far, and where the
        last judgement left a range of delay open, the codes around both ends of
        each place in it where din may fall, up to the second crossing. With search,
        or when nothing read falls, every code within a few steps of the first two
        expected falls too."""
        measured = dict(self.measured)
        measured.update({code: reading[1] for code, reading in readings.items()})
        delays = predicted_delays(self.taps, measured)
        spreads = [0.0 if code in readings else
                   PREDICTION_SPREAD + self.fall_spread
                   + PREDICTION_DRIFT * (code - max(known for known in measured if known <= code))
                   for code in range(len(delays))]
        fall, _ = self.falling_delay(readings)
        codes = planned_codes(delays, fall, self.period, spreads, self.first_delay)
        # nothing read falls yet: din falls away from where it was expected, so every
        # code within a few steps of the first two expected falls is read
        if search or readings and falling_interval(readings, self.period) is None:
            reach = SEARCH_STEPS * max(later - earlier for earlier, later in zip(delays, delays[1:]))
            point = fall + self.period * math.ceil((delays[0] - reach - fall) / self.period)
            for _ in range(2):
                codes |= {code for code, delay in enumerate(delays) if abs(delay - point) <= reach}
                point += self.period
        # din read 1 then 0 across codes not read: the fall lies in between
        known = sorted(readings)
        for earlier, later in zip(known, known[1:]):
            if later > earlier + 1 and readings[earlier][0] == 1 and readings[later][0] == 0:
                codes |= set(range(earlier + 1, later))
        if undecided is not None and undecided.span is not None:
            start, end = undecided.span
            interval = falling_interval(readings, self.period) or (fall - PREDICTION_SPREAD, fall + PREDICTION_SPREAD)
            end = min(end, delays[-1] + self.period)
            turn = math.floor((start - interval[1]) / self.period)
            # only the falls in the span that can still give one of the two crossings are
            # read around, because the rule stops at the second
            falls = 0
            while interval[0] + turn * self.period < end and falls < 2 - undecided.found:
                if interval[1] + turn * self.period > start:
                    for edge in interval:
                        codes |= codes_around(delays, edge + turn * self.period)
                    falls += 1
                turn += 1
        return codes

    def falling_delay(self, readings):
        """Delay at which din falls and how far off it may be: the expected one while
        the crossings read allow it, else the middle of where they place it."""
        interval = falling_interval(readings, self.period)
        if interval is None or not holds_no_fall(interval, self.fall - 1e-15, self.fall, self.period):
            return self.fall, self.fall_spread
        return sum(interval) / 2, (interval[1] - interval[0]) / 2

    def judge(self, readings):
        return judged_code(readings, self.first_delay, self.period)

    def fall_offset(self, readings):
        """Time from divdel to the next sampling edge at which din falls, and how far
        off it may be."""
        half = self.period / 2
        fall, spread = self.falling_delay(readings)
        return (self.launch_to_sampling - fall + half) % self.period - half, spread


def calibrate_at(modulus, phase, planner, bench, note, readings=None, rank=1, search=True, attempt=None):
    """Readings and the calibration's choice at one modulus, going on from the
    readings of a first sweep where they are given.

    The sweeps read only the codes that the choice depends on. When they cannot
    settle it, every code not yet read is read, in order as the logic steps them,
    and the calibration rule applied to all 32. Without search, no code is read
    around the expected falls when the readings hold no crossing, and every code is
    read at once. A reading is (din, delay, divdel edge, sampling edges, din level).
    attempt numbers the next sweep, where sweeps were read before.

    Once din has been read between the rails, every code is read too, and the
    choice is returned for each way those reads may resolve, keyed as in
    resolved_choices.
    """
    readings = dict(readings or {})
    if attempt is None:
        attempt = 1 if readings else 0
    undecided = None
    try:
        while True:
            if readings:
                choice = None
                try:
                    choice = planner.judge(readings)
                except Undecided as reason:
                    note(f'n = {modulus}: {reason}')
                    undecided = reason
                between = undecided_reads(readings)
                if between:
                    note(f'n = {modulus}: din between the rails at codes {sorted(between)}')
                    break
                if choice is not None:
                    return readings, {(): choice}
                if not search and falling_interval(readings, planner.period) is None:
                    break
            codes = sorted(planner.codes(readings, undecided) - set(readings))
            if not codes or attempt >= SPARSE_SWEEPS:
                break
            readings.update(bench.read(modulus, codes, phase, f'sweep_n{modulus}_{attempt}', rank))
            attempt += 1
    except Irregular as reason:
        # readings that do not fit one window a period are all taken again
        note(f'n = {modulus}: {reason}')
        readings = {}
    note(f'n = {modulus}: reading every code')
    missing = [code for code in range(calibration.CODES) if code not in readings]
    readings.update(bench.read(modulus, missing, phase, f'sweep_n{modulus}_all', rank))
    return readings, resolved_choices(readings)


def lost(readings, planner):
    """True when readings were taken and hold no crossing."""
    try:
        return bool(readings) and falling_interval(readings, planner.period) is None
    except Irregular:
        return False


def measure_launch(header, netlist, vdd, workdir):
    return parse_launch(run_ngspice(workdir, 'launch', launch_deck(header, netlist, vdd)))


class Falls:
    """Where din fell before the sampling edge at each modulus, shared by the
    calibrations that run side by side.

    A calibration whose first sweep read no crossing waits until every first sweep
    is done, then takes the fall found at the nearest modulus, the lower one on a
    tie. Where none was found, the lowest modulus without a fall reads every code
    and the others wait for it, so the outcome never depends on which run ends first.
    """

    def __init__(self, moduli, sweeping):
        self.moduli = sorted(moduli)
        self.offsets = {}
        self.active = set(sweeping)
        self.fruitless = False
        self.failed = False
        self.condition = threading.Condition()

    def found(self, modulus, offset, spread):
        if not math.isfinite(offset) or not spread >= 0:
            raise BenchError(f'n = {modulus}: bad fall offset {offset!r} or spread {spread!r}')
        with self.condition:
            self.offsets[modulus] = (offset, spread)
            self.active.discard(modulus)
            self.condition.notify_all()

    def missed(self, modulus, every_code=False):
        with self.condition:
            self.active.discard(modulus)
            self.fruitless = self.fruitless or every_code
            self.condition.notify_all()

    def fail(self):
        with self.condition:
            self.failed = True
            self.condition.notify_all()

    def nearest(self, modulus):
        """(offset, spread) found at the nearest modulus, or None when this
        calibration is to read every code."""
        with self.condition:
            while True:
                if self.failed:
                    raise BenchError('the calibration failed at another modulus')
                if not self.active:
                    if self.offsets:
                        known = min(self.offsets, key=lambda other: (abs(other - modulus), other))
                        return self.offsets[known]
                    if self.fruitless:
                        return None
                    if modulus == min(other for other in self.moduli if other not in self.offsets):
                        self.active.add(modulus)
                        return None
                self.condition.wait()


def report_fall(falls, modulus, planner, readings, every_code=False):
    """Report where din fell in the readings, or that it did not. Crossings that do
    not repeat at the period are left unreported, and False returned, unless every
    code was read."""
    try:
        interval = falling_interval(readings, planner.period)
    except Irregular:
        if not every_code:
            return False
        interval = None
    if interval is None:
        falls.missed(modulus, every_code)
    else:
        falls.found(modulus, *planner.fall_offset(readings))
    return True


def calibrate(header, netlist, vdd, workdir, taps, fall_offset, setup, note=lambda text: None, launch=None):
    """Margin at each N after calibration, the code chosen with its delay, and the
    number of codes read. fall_offset is None where the helper window gave no fall.

    The first sweeps of every N are planned from the tap delays, the launch and the
    window alone, and run side by side. Where one reads no crossing, the next sweep
    at that N searches around the fall found at the nearest other N.
    """
    bench = Bench(header, netlist, vdd, workdir)
    launch, skew = launch or measure_launch(header, netlist, vdd, workdir)
    note(f'divdel at code 0 comes {launch * 1e9:.3f} ns after its clock edge, '
         f'the sampling edge {skew * 1e12:.1f} ps after half a period')
    moduli = sorted(MODULI)
    planned_fall = setup if fall_offset is None else fall_offset
    plans = {}
    for index, modulus in enumerate(moduli):
        period = 1 / (modulus * REFERENCE_HZ)
        planner = Planner(taps, {0: launch}, planned_fall, skew, launch, period, stretch=sweep_stretch(period))
        plans[modulus] = (UPDATE_PHASES[index % len(UPDATE_PHASES)], planner, sorted(planner.codes({})))
    # the longest first sweeps take the simulators first, so the last to end are short
    longest = sorted(moduli, key=lambda modulus: (-sweep_steps(modulus, len(plans[modulus][2])), modulus))
    ranks = {modulus: place / len(moduli) for place, modulus in enumerate(longest)}
    # without a fall from the window, only the lowest N sweeps before one is found
    sweeping = moduli if fall_offset is not None else moduli[:1]
    falls = Falls(moduli, sweeping)
    notes = {modulus: [] for modulus in moduli}

    def settle(modulus):
        phase, planner, plan = plans[modulus]
        period = planner.period
        first = {}
        if modulus in sweeping:
            first = bench.read(modulus, plan, phase, f'sweep_n{modulus}_0', ranks[modulus])
            if lost(first, planner):
                notes[modulus].append(f'n = {modulus}: no crossing read yet')
                falls.missed(modulus)
            elif not report_fall(falls, modulus, planner, first):
                readings, choices = calibrate_at(modulus, phase, planner, bench, notes[modulus].append, first)
                report_fall(falls, modulus, planner, readings, every_code=True)
                return phase, planner, readings, choices
        if not first or lost(first, planner):
            learned = falls.nearest(modulus)
            if learned is None:
                readings, choices = calibrate_at(modulus, phase, planner, bench, notes[modulus].append, first,
                                                 search=False)
                report_fall(falls, modulus, planner, readings, every_code=True)
                return phase, planner, readings, choices
            measured = {0: launch, **{code: reading[1] for code, reading in first.items()}}
            planner = Planner(taps, measured, learned[0], skew, launch, period, learned[1], sweep_stretch(period))
            if first:
                # din fell away from the window's fall here, so the next sweep searches
                # around the fall found at the nearest N, and every code follows if it misses
                codes = sorted(planner.codes(first, search=True) - set(first))
                first.update(bench.read(modulus, codes, phase, f'sweep_n{modulus}_1', size=PART_CODES[1]))
                readings, choices = calibrate_at(modulus, phase, planner, bench, notes[modulus].append, first,
                                                 search=False, attempt=2)
                return phase, planner, readings, choices
            first = bench.read(modulus, sorted(planner.codes({})), phase, f'sweep_n{modulus}_0')
        readings, choices = calibrate_at(modulus, phase, planner, bench, notes[modulus].append, first)
        return phase, planner, readings, choices

    def guarded(modulus):
        try:
            return settle(modulus)
        except BaseException:
            # the runs held back for the first sweeps and the calibrations waiting on
            # a fall from this one are let go
            SLOTS.release()
            falls.fail()
            raise

    with ThreadPoolExecutor(len(moduli)) as pool, SLOTS.gathered(len(sweeping)):
        jobs = {modulus: pool.submit(guarded, modulus) for modulus in moduli}
        results = {modulus: job.result() for modulus, job in jobs.items()}

    margins, chosen, read = {}, {}, 0
    for modulus, (phase, planner, readings, choices) in results.items():
        for text in notes[modulus]:
            note(text)
        read += len(readings)
        # the margin needs the divdel edge at the chosen code, which lies between the
        # crossings read; the tap delays between them are scaled to the delays read there
        margin, (code, failed) = worst_choice(choices, readings, taps, setup, planner.period)
        _, delay, _ = edge_at(code, readings, taps)
        margins[modulus] = margin
        chosen[modulus] = (code, delay)
        between = undecided_reads(readings)
        if between:
            levels = ', '.join(f'{known} ({level:.2f} V)' for known, level in sorted(between.items()))
            ways = ', '.join(f'as {"".join(map(str, bits))} code {way}'
                             + (' after a failed calibration' if lapse else '')
                             for bits, (way, lapse) in choices.items())
            note(f'n = {modulus}: din between the rails at codes {levels}; read {ways}')
        din = ' '.join(f'{known}:{"?" if known in between else readings[known][0]}'
                       for known in sorted(readings))
        note(f'n = {modulus}: din {din}, code {code}{" after a failed calibration" if failed else ""}, '
             f'margin {margin:.3f} period, update at {phase:.2f} of the cycle')
    return margins, chosen, read


def figures():
    header, netlist, workdir = simulate.signoff_paths()
    vdd = simulate.supply_voltage(header)
    prepare(workdir)
    used = [0.0]

    def note(text):
        print(text, file=sys.stderr, flush=True)

    def spent(name):
        now = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        note(f'{name}: ngspice {now - used[0]:.0f} s')
        used[0] = now

    # the four runs before the sweeps do not depend on each other
    with ThreadPoolExecutor(4) as pool:
        taps_job = pool.submit(measure_dtc, header, netlist, workdir)
        window_job = pool.submit(measure_window, header, netlist, workdir, probes=CALIBRATION_PROBES)
        setup_job = pool.submit(measure_setup, header, netlist, workdir)
        launch_job = pool.submit(measure_launch, header, netlist, vdd, workdir)
        taps = taps_job.result()
        width, fall_offset, _, shift = window_job.result()
        setup = setup_job.result()
        launch = launch_job.result()
    step_min, step_max = step_extremes(taps)
    spent('dtc taps, helper window, setup and launch')
    if fall_offset is None:
        # broken helpers still get a calibration, planned from the sampling point
        note(f'din reads {int(width > 0)} over the whole period; the first sweep expects its fall at the '
             'sampling point')
        planned_fall = None
    else:
        note(f'the retiming flop samples divdel {setup * 1e12:.1f} ps before clk_b, din falls '
             f'{fall_offset:.1f} ps before it')
        planned_fall = fall_offset * 1e-12
    margins, chosen, read = calibrate(header, netlist, vdd, workdir, taps, planned_fall, setup, note, launch)
    spent('calibration')
    margin, worst = least_margin(margins)
    _, delay = chosen[max(MODULI)]
    result = {
        'margin_ui': f'{margin:.3f}',
        'margin_worst_n': f'{worst}',
        'dtc_step_min_ps': f'{step_min:.1f}',
        'dtc_step_max_ps': f'{step_max:.1f}',
        'delay_at_code_ns': f'{delay * 1e9:.3f}',
        'setup_ps': f'{setup * 1e12:.1f}',
        'din_window_ps': f'{width:.1f}',
        'helper_shift_ps': f'{shift:.2f}',
        'codes_read': f'{read}',
    }
    if fall_offset is not None:
        result['din_fall_ps'] = f'{fall_offset:.1f}'
    return result


def main():
    return simulate.bench_main('retime', figures)


if __name__ == '__main__':
    sys.exit(main())
