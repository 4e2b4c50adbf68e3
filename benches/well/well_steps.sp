* well enable steps

.control
set wr_singlescale
set wr_vecnames

* time the decision after a rising clock edge as the last moment the tail current flows, which passes
* over the charging spike at the edge, once with the well parked at VDDA and once with it settled
alter @vvref[dc] = $vqs[2]
set delays = ( )
foreach level 0 $vddv
  alter @ven[dc] = $level
  alter @ven[pulse] = [ $level $level 0 200p 200p 1 2 ]
  tran 0.1n 1.6u 0 1n
  let itail = abs(i(vtail))
  let window = (time gt 0.9375e-6) * (time lt 1.2375e-6)
  let high = itail gt 0.25e-6
  let tdecide = vecmax(time * window * high)
  if tdecide > 0
    let delayns = (tdecide - 0.9375e-6) * 1e9
    echo "well: EN at $level V, decision $&delayns ns after the rising clock edge"
    set delays = ( $delays $&delayns )
  else
    echo "well: EN at $level V, no decision within 300 ns of the rising clock edge"
  end
end

* crowd the breakpoints from 25 ns before the earlier decision to 10 ns after the later one, four to
* a source and at most 1.25 ns apart, because the latch starts to move well before it decides
if $#delays = 2
  let first = $delays[1]
  let second = $delays[2]
  let start = first - 25
  if second < first
    let start = second - 25
  end
  let stop = first + 10
  if second > first
    let stop = second + 10
  end
  if start < 2
    let start = 2
  end
  let spacing = (stop - start) / 32
  if spacing < 1.25
    let spacing = 1.25
  end
  foreach k 0 1 2 3 4 5 6 7
    let breaktime = (312.5 + start + $k * 4 * spacing) * 1e-9
    let edge = spacing * 1e-9
    alter @vbrk{$k}[pulse] = [ 0 1 $&breaktime $&edge $&edge $&edge 625n ]
  end
  let startns = start
  let stopns = start + 32 * spacing
  echo "well: breakpoints from $&startns to $&stopns ns after each rising clock edge"
else
  echo "well: keeping the breakpoints from 4 to 164 ns after each rising clock edge"
end

* step EN with the clock running, at each point listed in settlepoints
alter @ven[dc] = 0
alter @ven[pulse] = [ 0 $vddv 1u 200p 200p 1 2 ]
* with the test pin idle, selected where the deck sets pinselected, or selected together with EN from
* an operating point with it idle where the deck also sets pinwithen, so that the test tail's soft start
* begins from rest at the step
if $?pinselected
  if $?pinwithen
    alter @vsel[dc] = 0
    alter @vsel[pulse] = [ 0 $vddv 1u 200p 200p 1 2 ]
    echo "well: enable steps with the test pin selected together with EN"
  else
    alter @vsel[dc] = $vddv
    alter @vsel[pulse] = [ $vddv $vddv 0 200p 200p 1 2 ]
    echo "well: enable steps with the test pin selected"
  end
else
  alter @vsel[dc] = 0
  alter @vsel[pulse] = [ 0 0 0 200p 200p 1 2 ]
  echo "well: enable steps with the test pin idle"
end
alter @iiref[dc] = $irefnom
save v(nwell) v(xdut.x2.vs) v(xdut.x2.vht) v(xdut.x2.vcl) v(vdda) v(clamp_drive)

* list the points and the step's end for well_settle.tcl, which fails on any point that leaves no record
echo $settlepoints > well_settle_points.txt
echo $stepend > well_settle_end.txt
let stepval = $stepend * 1e-6
set stepstop = "$&stepval"
let stepval = $stepend * 1e-6 - 0.1e-6
set steplast = "$&stepval"
let stepval = $stepend * 1e-6 - 2.5e-6
set ripstart = "$&stepval"

* Fail a point that the sweep misses, because it may still regulate at a VREF outside the sweep,
* and a stopped transient. Each prints an error line, which voids the run in signoff.
foreach job $settlepoints
  set pointname = $pointnames[$job]
  if $founds[$job] = 0
    echo "Error: settle_us not measured at the $pointname point, because no VREF in the sweep puts the well there"
    continue
  end
  alter @vvref[dc] = $vqs[$job]
  echo "well: enable step at VREF = $vqs[$job] V, well aimed at the $pointname point"

  * Bound the step at 50 ns only, because the breakpoints already hold it short through each decision.
  tran 12.5n $stepstop 0 50n
  let tend = time[length(time) - 1]
  if tend < $steplast
    echo "Error: settle_us not measured at the $pointname point, because the transient stopped at $&tend s"
    continue
  end
  linearize v(nwell) v(xdut.x2.vs) v(xdut.x2.vht) v(xdut.x2.vcl) v(vdda) v(clamp_drive)
  let inwindow = time ge $ripstart
  let ripmv = (vecmax(v(nwell) * inwindow - 10 * (1 - inwindow)) - vecmin(v(nwell) * inwindow + 10 * (1 - inwindow))) * 1e3
  echo "well: ripple on NWELL over the last four cycles $&ripmv mV peak to peak"

  * hand the record to well_settle.tcl, which judges every sample against the 1 mV band
  wrdata well_step_{$job}.txt v(nwell) v(xdut.x2.vs) v(xdut.x2.vht) v(xdut.x2.vcl) v(vdda) v(clamp_drive)
end
.endc
