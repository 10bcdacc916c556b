* retime cell alone, divdel swept across the sampling edge

vsup vdd 0 {vdd}

* dco clock at 400 MHz. the master then holds for 1.25 ns, so a long
* regeneration is not cut short when the clock falls and the master opens again.
vclk clk_source 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
rclk clk_source clk_drive 100
xclk clk_drive 0 0 vdd vdd clk_b sky130_fd_sc_hd__buf_2

* dtc outputs, mux select and helper enable from the logic. divdel stays high for
* two dco periods, so a flop that misses the sampling edge takes it at the next one.
vearly early_source 0 pulse(0 {vdd} 1.5n 100p 100p 5n 20n)
rearly early_source early_drive 100
xearly early_drive 0 0 vdd vdd early sky130_fd_sc_hd__buf_1
vlate late_source 0 0
rlate late_source late_drive 100
xlate late_drive 0 0 vdd vdd late sky130_fd_sc_hd__buf_1
vsel sel_source 0 0
rsel sel_source sel_drive 100
xsel sel_drive 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1
vhelp help_source 0 {vdd}
rhelp help_source help_drive 100
xhelp help_drive 0 0 vdd vdd helper_en sky130_fd_sc_hd__buf_1

xcell early late sel clk_b helper_en fb din vdd 0 retime_cell
cw_fb fb 0 10f ; wire estimate, 100 um to the tdc
cw_din din 0 15f ; wire estimate, 150 um to the logic

* tdc stop inputs and the din synchroniser
xstop0 fb 0 0 vdd vdd stop0 sky130_fd_sc_hd__inv_1
xstop1 fb 0 0 vdd vdd stop1 sky130_fd_sc_hd__inv_1
xstop2 fb 0 0 vdd vdd stop2 sky130_fd_sc_hd__inv_1
xsync din 0 0 vdd vdd sync sky130_fd_sc_hd__inv_1

* the tight tolerance keeps the timing noise well below the 0.1 ps of the
* closest probe
.options method=trap reltol=1e-4
.control
set num_threads=1

* vectors made before the first analysis live on across the runs
let period = 2.5e-9
let supply = 0
let half = 0
let path = 0
let sample = 0
let start = 0
let stop = 0
let offset = 0
let delay = 0
let fb_delay = 0
let h1_delay = 0
let lowest = -50e-12
let highest = 250e-12
let spacing = 1e-12
let finest = 0
let fb_low = 1
let fb_high = 1
let h1_low = 1
let h1_high = 1
let low = 0
let high = 0
let middle = 0
let flop = 0
let step = 0
let fb_point = 0
let h1_point = 0
let distances = 0
let delays = 0
let logs = 0
let index = 0
let distance = 0
let tau = 0
let h1_offset = 0
let setup = 0
let clock_to_fb = 0

* path from the early source to divdel, and the sampling edge
tran 1p 4n 0 10p
meas tran supply_level find v(vdd) at=1n
let supply = supply_level
let half = supply / 2
meas tran divdel_edge when v(xcell.divdel)=$&half rise=1
meas tran clock_edge when v(clk_b)=$&half rise=2
let path = divdel_edge - 1.5e-9
let sample = clock_edge
let stop = sample + 1.6 * period

* sampling point of the retiming flop to 10 ps
let offset = highest
while offset ge lowest
  let start = sample - offset - path
  alter @vearly[pulse] = [ 0 $&supply $&start 100p 100p 5n 20n ]
  tran 1p $&stop 0 10p
  meas tran coarse_edge when v(fb)=$&half rise=1
  if coarse_edge - sample lt 0.5 * period
    let fb_low = offset
  end
  let offset = offset - 10e-12
end
if fb_low eq 1
  echo "fb never samples divdel at the edge"
  quit 1
end

* fb and h1q delay from the sampling edge against the offset of divdel before it
echo "columns offset_ps fb_delay_ps h1_delay_ps"
let offset = fb_low + 40e-12
let finest = fb_low - 20e-12 - spacing / 2
let fb_low = 1
while offset ge finest
  let start = sample - offset - path
  alter @vearly[pulse] = [ 0 $&supply $&start 100p 100p 5n 20n ]
  tran 1p $&stop 0 10p
  meas tran fb_edge when v(fb)=$&half rise=1
  meas tran h1_edge when v(xcell.h1q)=$&half rise=1
  let fb_delay = (fb_edge - sample) * 1e12
  let h1_delay = (h1_edge - sample) * 1e12
  let delay = offset * 1e12
  echo "sweep $&delay $&fb_delay $&h1_delay"
  if fb_delay lt 0.5 * period * 1e12
    let fb_low = offset
  else
    if fb_high eq 1
      let fb_high = offset
    end
  end
  if h1_delay lt 0.5 * period * 1e12
    let h1_low = offset
  else
    if h1_high eq 1
      let h1_high = offset
    end
  end
  let offset = offset - spacing
end
if fb_high eq 1 or fb_low eq 1 or h1_high eq 1 or h1_low eq 1
  echo "no sampling point inside the sweep"
  quit 1
end

* bisection on each flop's sampling point, down to 0.1 fs
while flop lt 2
  if flop eq 0
    let low = fb_low
    let high = fb_high
  else
    let low = h1_low
    let high = h1_high
  end
  let step = 0
  while step lt 14
    let middle = (low + high) / 2
    let start = sample - middle - path
    alter @vearly[pulse] = [ 0 $&supply $&start 100p 100p 5n 20n ]
    tran 1p $&stop 0 10p
    if flop eq 0
      meas tran probe_edge when v(fb)=$&half rise=1
    else
      meas tran probe_edge when v(xcell.h1q)=$&half rise=1
    end
    if probe_edge - sample lt 0.5 * period
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  if flop eq 0
    let fb_point = (low + high) / 2
  else
    let h1_point = (low + high) / 2
  end
  let flop = flop + 1
end

* regeneration time constant, the slope of the fb delay against the log of
* the distance from the sampling point, fitted from 0.1 to 3 ps
let distances = vector(4)
let delays = vector(4)
let distances[0] = 0.1e-12
let distances[1] = 0.3e-12
let distances[2] = 1e-12
let distances[3] = 3e-12
let index = 0
while index lt 4
  let distance = distances[index]
  let start = sample - fb_point - distance - path
  alter @vearly[pulse] = [ 0 $&supply $&start 100p 100p 5n 20n ]
  tran 1p $&stop 0 10p
  meas tran slope_edge when v(fb)=$&half rise=1
  let delays[index] = slope_edge - sample
  let delay = delays[index] * 1e12
  let offset = distance * 1e12
  echo "regeneration $&offset $&delay"
  let index = index + 1
end
let logs = ln(distances)
let tau = -1e12 * mean((logs - mean(logs)) * (delays - mean(delays))) / mean((logs - mean(logs)) ^ 2)

* fb delay well before the sampling point
let start = sample - fb_point - 300e-12 - path
alter @vearly[pulse] = [ 0 $&supply $&start 100p 100p 5n 20n ]
tran 1p $&stop 0 10p
meas tran settled_edge when v(fb)=$&half rise=1
let clock_to_fb = (settled_edge - sample) * 1e12

let h1_offset = abs(fb_point - h1_point) * 1e12
let setup = fb_point * 1e12
echo "tau_ps = $&tau"
echo "h1_offset_ps = $&h1_offset"
echo "setup_ps = $&setup"
echo "clock_to_fb_ps = $&clock_to_fb"
.endc
.end
