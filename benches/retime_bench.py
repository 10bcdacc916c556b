#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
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


def parse_window(text, period_ps):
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
    if len(offsets) != COARSE_PROBES + 2 * BISECTIONS:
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
    (workdir / 'kit_cells.spice').write_text(kit_cells(KIT_CELLS, pdk_root))
    init = workdir / '.spiceinit'
    lines = init.read_text().splitlines() if init.exists() else []
    missing = [line for line in SPICEINIT if line not in lines]
    if missing:
        init.write_text('\n'.join(lines + missing) + '\n')
    return workdir


def run_ngspice(workdir, name, deck):
    (workdir / f'{name}.sp').write_text(deck)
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


LOADS = '''
* tdc stop input and synchroniser
xstop0 fb 0 0 vdd vdd stop0 sky130_fd_sc_hd__inv_1
xstop1 fb 0 0 vdd vdd stop1 sky130_fd_sc_hd__inv_1
xstop2 fb 0 0 vdd vdd stop2 sky130_fd_sc_hd__inv_1
xsync din 0 0 vdd vdd sync sky130_fd_sc_hd__inv_1
.options method=trap noinit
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

def window_deck(header, netlist, period_ps):
    period = period_ps * 1e-12
    deck = preamble('helper window', header, netlist)
    deck += '\n* dco falling edge\n'
    deck += driven('clk', f'pulse(0 {{vdd}} 0.2n 100p 100p {period / 2 - 100e-12:.4g} {period:.4g})',
                   'clk_b', 'sky130_fd_sc_hd__buf_2')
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

* vectors made before the first analysis live on across the runs
let half = supply / 2
let period = {period:.6g}
let spacing = period / {COARSE_PROBES}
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

while probe lt {COARSE_PROBES}
  let delay = first_delay + probe * spacing
  alter @vearly[pulse] = [ 0 $&supply $&delay 100p 100p 2.5n 20n ]
  let t_stop = delay + 3n
  tran 2p $&t_stop 0 10p
  let t_divdel = -1
  let t_clock = -1
  meas tran t_divdel when v(xcell.divdel)=$&half rise=1
  meas tran t_clock when v(clk_b)=$&half rise=1
  let t_read = t_divdel + 2.2n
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
  let rise_low = first_delay + ({COARSE_PROBES} - 1) * spacing
end
if bit_last eq 1 and bit_first eq 0
  let fall_low = first_delay + ({COARSE_PROBES} - 1) * spacing
end
let clock_edge = t_clock
let source_delay = t_divdel - delay
echo "bench_clock $&clock_edge $&supply"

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
  while step lt {BISECTIONS}
    let delay = (low + high) / 2
    alter @vearly[pulse] = [ 0 $&supply $&delay 100p 100p 2.5n 20n ]
    let t_stop = delay + 3n
    tran 2p $&t_stop 0 10p
    let t_divdel = -1
    meas tran t_divdel when v(xcell.divdel)=$&half rise=1
    let t_read = t_divdel + 2.2n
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
  tran 2p $&t_stop 0 10p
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


def measure_window(header, netlist, workdir, period_ps=DCO_PERIOD_PS):
    """Window width, din fall offset, H1 offset to the retiming flop and fb shift, in ps."""
    workdir = prepare(workdir)
    text = run_ngspice(workdir, 'window', window_deck(header, netlist, period_ps))
    offsets, din_bits, retime_offsets, retime_bits = parse_window(text, period_ps)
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
EXTRA_CODES = 1
# a prediction from the tap delays alone may be a period out near a crossing;
# later ones use measured delays and rely on the full sweep as a fallback
FIRST_PREDICTION_SLACK = 60e-12
STEPS_PER_PERIOD = 30
SETUP_BISECTIONS = 8
SETUP_RANGE = (-50e-12, 250e-12)
SETUP_MODULUS = 8
SETUP_PERIOD = 1.25e-9
CLEAN_LEVEL = 0.2
# bypass was checked against default options on one sweep at tt and ss_hot
SWEEP_OPTIONS = 'method=trap klu bypass=1'
PROBES = ('v(clk)', 'v(clk_b)', 'v(divout)', 'v(xcell.divdel)', 'v(din)', 'v(fb)')


def din_per_code(time, din, read_times, supply, clean=CLEAN_LEVEL):
    """din read at each time, as 0 or 1. A level within clean * supply of neither
    rail, or a read outside the record, is an error."""
    time = np.asarray(time, dtype=float)
    din = np.asarray(din, dtype=float)
    if time.ndim != 1 or time.shape != din.shape or len(time) < 2:
        raise BenchError('din waveform missing or garbled')
    if not np.all(np.isfinite(din)) or supply <= 0:
        raise BenchError('din waveform is not finite')
    bits = []
    for when in read_times:
        if not time[0] <= when <= time[-1]:
            raise BenchError(f'din read at {when * 1e9:.3f} ns lies outside the record')
        level = float(np.interp(when, time, din))
        if level > (1 - clean) * supply:
            bits.append(1)
        elif level < clean * supply:
            bits.append(0)
        else:
            raise BenchError(f'din is {level:.2f} V at {when * 1e9:.3f} ns, between the rails')
    return bits


def chosen_code(din):
    """Code and failure flag by the calibration rule, from din over the swept codes.

    Codes past the second falling crossing are not needed, so a shorter sweep is
    padded with its last reading. A shorter sweep without two crossings cannot be
    judged.
    """
    din = list(din)
    if not 1 <= len(din) <= calibration.CODES or any(bit not in (0, 1) for bit in din):
        raise BenchError(f'din readings {din!r}')
    if len(din) < calibration.CODES:
        if len(calibration.falling_crossings(din + [din[-1]] * (calibration.CODES - len(din)))) < 2:
            raise BenchError('the sweep stopped before the second falling crossing')
        din = din + [din[-1]] * (calibration.CODES - len(din))
    try:
        return calibration.calibrated_code(din)
    except ValueError as error:
        raise BenchError(str(error)) from None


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


def crossing_codes(delays, launch_to_sampling, setup, period):
    """Codes at which a divdel edge, delays after its launching clock edge, first
    passes the sampling point of a later sampling edge (predicted falling
    crossings), each with the distance of the nearer of its two edges from that
    point."""
    found = []
    for code in range(1, len(delays)):
        before = (delays[code - 1] + setup - launch_to_sampling) / period
        after = (delays[code] + setup - launch_to_sampling) / period
        if math.floor(after) > math.floor(before):
            point = math.floor(after) * period
            distance = min(point - before * period, after * period - point)
            found.append((code, distance))
    return found


def predicted_delays(taps, measured):
    """Launch to divdel delay of every code: measured where a sweep has reached the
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


def codes_to_sweep(delays, launch_to_sampling, setup, period, extra=EXTRA_CODES, slack=0.0):
    """Last code that the sweep needs: the predicted second crossing and a few more.
    A crossing predicted within slack of an edge may fall one period later, and
    then the next one is taken."""
    crossings = crossing_codes(delays, launch_to_sampling, setup, period)
    wanted = 2 + any(distance < slack for _, distance in crossings[:2])
    if len(crossings) < wanted:
        return calibration.CODES - 1
    return min(calibration.CODES - 1, crossings[wanted - 1][0] + extra)


def divdel_delays(launch_edges, divdel_edges):
    """Delay of each divdel edge after the last clock edge that precedes its launch."""
    return [edge - launch for launch, edge in zip(launch_edges, divdel_edges)]


def first_edge_cycles(modulus):
    """Rising clock edges from reset release to the first divided edge. Cell 3 of
    the divider joins the count from n = 16."""
    return 16 if modulus >= 16 else 8


class Sweep:
    """Stimulus of one divided-edge code sweep at modulus n."""

    def __init__(self, modulus, codes, phase, period=None):
        self.modulus = modulus
        self.period = period or 1 / (modulus * REFERENCE_HZ)
        self.cycle = modulus * self.period
        self.codes = codes
        self.release = CLOCK_DELAY + (RESET_CYCLES + 0.4) * self.period
        first_launch = CLOCK_DELAY + (RESET_CYCLES + first_edge_cycles(modulus)) * self.period
        self.launches = [first_launch + code * self.cycle for code in range(codes)]
        self.updates = [launch + phase * self.cycle for launch in self.launches]
        self.reads = [update - READ_BEFORE_UPDATE for update in self.updates]
        self.stop = self.updates[-1] + LEVEL_EDGE

    def code_levels(self, bit, vdd):
        points = [(0.0, 0.0)]
        for code, update in enumerate(self.updates[:-1], start=1):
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
             f'vclkb clkb_source 0 {clock_pulse(vdd, period, CLOCK_DELAY + period / 2)}',
             f'rclkb clkb_source clkb_drive {SOURCE_OHMS}',
             'xclkb clkb_drive 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkbuf_4', '', '* logic outputs']
    nodes = {'help': 'helper_en'}
    for name, points in levels.items():
        lines += [f'v{name} {name}_source 0 {pwl(points)}',
                  f'r{name} {name}_source {name}_drive {SOURCE_OHMS}',
                  f'x{name} {name}_drive 0 0 vdd vdd {nodes.get(name, name)} sky130_fd_sc_hd__buf_1']
    lines += ['', 'xdivider clk rst n0 n1 n2 n3 n4 slip slip_dir divout vdd 0 divider',
              'xdtc divout code0 code1 code2 code3 code4 early late vdd 0 dtc',
              'xcell early late code4 clk_b helper_en fb din vdd 0 retime_cell', '',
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


def setup_deck(header, netlist, vdd):
    """Bisection on the offset of the sampling edge after the first divided edge,
    with the divider, dtc and retime cell of the sweeps. fb rising within half a
    period of that edge means the retiming flop sampled it. Edges are taken after
    reset release, because divdel and fb can settle through a pulse at power-up."""
    sweep = Sweep(SETUP_MODULUS, 1, 0.5, period=SETUP_PERIOD)
    stop = sweep.launches[0] + 6 * SETUP_PERIOD
    low, high = SETUP_RANGE
    deck = sweep_circuit(header, netlist, vdd, sweep)
    deck += f"""
.control
set num_threads=1

* vectors made before the first analysis live on across the runs
let half = {vdd / 2:.6g}
let period = {SETUP_PERIOD:.6g}
let base = {CLOCK_DELAY + SETUP_PERIOD / 2:.6g}
let nominal = 0
let shift = 0
let start = 0
let low = {low:.6g}
let high = {high:.6g}
let middle = 0
let step = 0
let from = 0

tran 10p {stop:.6g} 0 40p
meas tran first_divdel when v(xcell.divdel)=$&half rise=1 td={sweep.release:.6g}
meas tran first_clock when v(clk_b)=$&half rise=1 td=$&first_divdel
meas tran launch_clock when v(clk)=$&half rise={RESET_CYCLES + first_edge_cycles(SETUP_MODULUS) + 1}
let nominal = first_clock - first_divdel
echo "bench_launch $&launch_clock $&first_divdel"

while step lt {SETUP_BISECTIONS}
  let middle = (low + high) / 2
  let shift = middle - nominal
  let start = base + shift - period * floor(shift / period)
  alter @vclkb[pulse] = [ 0 {vdd:.4g} $&start {LEVEL_EDGE:.4g} {LEVEL_EDGE:.4g} {SETUP_PERIOD / 2 - LEVEL_EDGE:.6g} $&period ]
  tran 10p {stop:.6g} 0 40p
  meas tran probe_divdel when v(xcell.divdel)=$&half rise=1 td={sweep.release:.6g}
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


def parse_launch(text):
    """Delay from the launching clock edge to divdel at code 0, in seconds."""
    rows = numbers(text, 'bench_launch', 2)
    if len(rows) != 1 or not 0 < rows[0][0] < rows[0][1]:
        raise BenchError('first divided edge not measured')
    return rows[0][1] - rows[0][0]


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


def levels_at(time, wave, times, supply, clean=CLEAN_LEVEL):
    return din_per_code(time, wave, times, supply, clean)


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
        clock = rising(waves, 'v(clk)', half)
        self.sampling = rising(waves, 'v(clk_b)', half)
        divided = rising(waves, 'v(divout)', half, sweep.release)
        divdel = rising(waves, 'v(xcell.divdel)', half, sweep.release)
        if len(divided) < sweep.codes:
            raise BenchError(f'n = {sweep.modulus}: {len(divided)} divided edges for {sweep.codes} codes')
        divided = divided[:sweep.codes]
        self.launches, self.divdel = [], []
        for code, edge in enumerate(divided):
            launch = clock[clock < edge]
            if not len(launch) or abs(launch[-1] - sweep.launches[code]) > period / 2:
                raise BenchError(f'n = {sweep.modulus}: divided edge {code} was not launched where planned')
            self.launches.append(launch[-1])
            following = divdel[(divdel > edge) & (divdel < edge + sweep.cycle)]
            if len(following) != 1:
                raise BenchError(f'n = {sweep.modulus}: {len(following)} divdel edges at code {code}')
            self.divdel.append(following[0])
            if sweep.reads[code] < following[0] + SETTLED_AFTER_DIVDEL:
                raise BenchError(f'n = {sweep.modulus}: din read too soon after divdel at code {code}')
            if code + 1 < len(divided) and sweep.updates[code] > divided[code + 1] - CLEAR_BEFORE_EDGE:
                raise BenchError(f'n = {sweep.modulus}: code {code + 1} is set too close to its divided edge')
        # the pulse must have left the dtc before the code changes
        if any(levels_at(waves['time'], waves['v(xcell.divdel)'], sweep.updates[:-1], supply)):
            raise BenchError(f'n = {sweep.modulus}: divdel is high when the code changes')
        self.din = din_per_code(waves['time'], waves['v(din)'], sweep.reads, supply)
        self.delays = divdel_delays(self.launches, self.divdel)
        skews = [self.sampling[self.sampling > launch][0] - launch for launch in self.launches]
        self.launch_to_sampling = float(np.median(skews))


def run_sweep(header, netlist, vdd, workdir, sweep):
    name = f'sweep_n{sweep.modulus}'
    run_ngspice(workdir, name, sweep_deck(header, netlist, vdd, sweep, name))
    # a step cut to a fraction of a femtosecond repeats a printed time
    waves = read_waveforms(workdir / f'{name}.txt', PROBES, merge_repeats=True)
    return SweepResult(sweep, waves, vdd)


def calibrate(header, netlist, vdd, workdir, note=lambda text: None):
    """Dtc tap delays, setup point and the margin at each N after calibration."""
    taps = measure_dtc(header, netlist, workdir)
    text = run_ngspice(workdir, 'setup', setup_deck(header, netlist, vdd))
    setup = parse_setup(text, SETUP_PERIOD)
    launch = parse_launch(text)
    note(f'retiming flop samples divdel {setup * 1e12:.1f} ps before clk_b, '
         f'divdel at code 0 comes {launch * 1e9:.3f} ns after its clock edge')
    measured = {0: launch}

    margins, results = {}, {}
    for index, modulus in enumerate(sorted(MODULI)):
        phase = UPDATE_PHASES[index % len(UPDATE_PHASES)]
        period = 1 / (modulus * REFERENCE_HZ)
        slack = 0.0 if len(measured) > 1 else FIRST_PREDICTION_SLACK
        codes = codes_to_sweep(predicted_delays(taps, measured), period / 2, setup, period, slack=slack) + 1
        while True:
            result = run_sweep(header, netlist, vdd, workdir, Sweep(modulus, codes, phase))
            try:
                code, failed = chosen_code(result.din)
                break
            except BenchError:
                if codes == calibration.CODES:
                    raise
                note(f'n = {modulus}: din {"".join(map(str, result.din))} has no second crossing, sweeping all')
                codes = calibration.CODES
        measured.update(enumerate(result.delays))
        if failed:
            raise BenchError(f'n = {modulus}: calibration found no crossing in {result.din}')
        margin = sampling_margin(result.divdel[code], result.sampling, setup, period)
        margins[modulus] = margin
        results[modulus] = (code, result)
        note(f'n = {modulus}: din {"".join(map(str, result.din))}, code {code}, '
             f'margin {margin:.3f} period, update at {phase:.2f} of the cycle')
    return taps, setup, margins, results


def figures():
    header, netlist, workdir = simulate.signoff_paths()
    vdd = simulate.supply_voltage(header)
    prepare(workdir)
    note = lambda text: print(text, file=sys.stderr, flush=True)  # noqa: E731
    taps, setup, margins, results = calibrate(header, netlist, vdd, workdir, note)
    step_min, step_max = step_extremes(taps)
    margin, worst = least_margin(margins)
    code, result = results[max(MODULI)]
    note(f'ngspice time {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f} s')
    width, fall_offset, _, shift = measure_window(header, netlist, workdir)
    # din must fall where divdel crosses the sampling edge, within one step of it
    if abs(fall_offset) > step_max:
        raise BenchError(f'din falls {fall_offset:.0f} ps from the sampling edge')
    return {
        'margin_ui': f'{margin:.3f}',
        'margin_worst_n': f'{worst}',
        'dtc_step_min_ps': f'{step_min:.1f}',
        'dtc_step_max_ps': f'{step_max:.1f}',
        'delay_at_code_ns': f'{result.delays[code] * 1e9:.3f}',
        'setup_ps': f'{setup * 1e12:.1f}',
        'din_window_ps': f'{width:.1f}',
        'helper_shift_ps': f'{shift:.2f}',
    }


def main():
    return simulate.bench_main('retime', figures)


if __name__ == '__main__':
    sys.exit(main())
