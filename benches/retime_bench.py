#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import simulate

KIT_LIBRARY = simulate.KIT_LIBRARY
KIT_CELLS = ('sky130_fd_sc_hd__buf_1', 'sky130_fd_sc_hd__buf_2', 'sky130_fd_sc_hd__inv_1')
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
    The C2MOS flops do not regenerate, so a probe right at a boundary can read a
    level between the rails. It is taken against half the supply, as the probe
    loop does when it bisects.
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


def figures():
    header, netlist, workdir = simulate.signoff_paths()
    delays = measure_dtc(header, netlist, workdir)
    step_min, step_max = step_extremes(delays)
    width, fall_offset, offset, shift = measure_window(header, netlist, workdir)
    # din must fall where divdel crosses the sampling edge, within one step of it
    if abs(fall_offset) > step_max:
        raise BenchError(f'din falls {fall_offset:.0f} ps from the sampling edge')
    return {
        'dtc_step_min_ps': f'{step_min:.1f}',
        'dtc_step_max_ps': f'{step_max:.1f}',
        'dtc_delay_max_ns': f'{max(delays) / 1000:.3f}',
        'din_window_ps': f'{width:.1f}',
        'h1_offset_ps': f'{offset:.1f}',
        'helper_shift_ps': f'{shift:.2f}',
    }


def main():
    return simulate.bench_main('retime', figures)


if __name__ == '__main__':
    sys.exit(main())
