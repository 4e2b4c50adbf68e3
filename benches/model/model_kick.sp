eurysar model block run: comparator threshold and kick on held inputs

* Shunt every node with 1 TOhm, at most 1 pA a node, and lower gmin, which would drain the
* held inputs by far more than the kick.
.option gmin=1e-15 rshunt=1e12

* supplies, reference and IREF with its pin capacitance
Vsupply vdda 0 {vdd}
Vreference reference 0 {vref}
Rreference reference vref 2
Creference vref 0 1n
Iiref iref 0 0.5u
Ciref iref 0 2p
Ven en 0 {vdd}

* held inputs
* Each input is the top-plate capacitance of the array run (hold). The bench levels load it through
* a switch that opens 40 ns, and again 600 ns, after the start, so that the charge of each
* decision stays on the inputs as it does on the converter's held top plates. The first
* decision, from the preset, sets the latch's previous state, and the second is the trial.
.param preset=20m
Vpreset_p level_p p_trial pwl(0 {preset/2} 300n {preset/2} 300.2n 0)
Vtrial_p p_trial 0 {vref/2}
Vpreset_n level_n n_trial pwl(0 {-preset/2} 300n {-preset/2} 300.2n 0)
Vtrial_n n_trial 0 {vref/2}
Vload load 0 pwl(0 {vdd} 40n {vdd} 40.2n 0 400n 0 400.2n {vdd} 600n {vdd} 600.2n 0)
Sload_p level_p inp load 0 bench_switch
Sload_n level_n inn load 0 bench_switch
.model bench_switch sw vt={vdd/2} vh=0 ron=100 roff=1e15
Chold_p inp 0 {hold}
Chold_n inn 0 {hold}

* core clocked as by the controller, edges at 50 ns and 675 ns
Vclock clock_source 0 pulse(0 {vdd} 50n 200p 200p 312.3n 625n)
Rclock clock_source clk 100
xdut inp inn clk outp outn vcm vref iref en 0 nwell nwell ref_gate ref_gate clamp_gate clamp_gate
+ vdda vdda 0 comparator_core
Coutp outp 0 5f
Coutn outn 0 5f

.csparam vcm={vref/2} center={center} searches={searches} span={span}

.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn)

* Search for the clocked threshold after each previous decision, within span of the first
* stage's balance (center), by bisection after the two bounds. With no searches the bounds
* alone give the kick of each decision. Each decision is read just before the clock falls, where the
* controller registers it, and each step on the inputs from 2 ns before its edge to 2 ns
* before the next one.
* The preset lies 20 mV beyond the search, so that even its lowest trial level starts from
* the previous decision that it stands for.
let preset_level = span + 20e-3
foreach previous 1 0
  if $previous
    alterparam preset = $&preset_level
  else
    alterparam preset = -$&preset_level
  end
  reset
  echo "model_kick: threshold search after a $previous decision"
  let low = center - span
  let high = center + span
  let trial = 0
  while trial < 2 + searches
    if trial = 0
      let level = low
    else
      if trial = 1
        let level = high
      else
        let level = (low + high) / 2
      end
    end
    let p_level = vcm + level / 2
    let n_level = vcm - level / 2
    alter Vtrial_p dc = $&p_level
    alter Vtrial_n dc = $&n_level
    tran 0.1n 1.3u 0 2n
    let input_diff = v(inp) - v(inn)
    meas tran first_outp find v(outp) at=355n > /dev/null
    meas tran first_outn find v(outn) at=355n > /dev/null
    meas tran trial_outp find v(outp) at=980n > /dev/null
    meas tran trial_outn find v(outn) at=980n > /dev/null
    meas tran before find input_diff at=673n > /dev/null
    meas tran after find input_diff at=1298n > /dev/null
    let first = first_outp gt first_outn
    let decided = trial_outp gt trial_outn
    let step = after - before
    echo "trial $previous $&trial level $&level first $&first decided $&decided step $&step"
    if trial > 1
      if decided
        let high = level
      else
        let low = level
      end
    end
    destroy all
    let trial = trial + 1
  end
  let threshold = (low + high) / 2
  echo "clocked threshold after $previous $&threshold V"
end
.endc

.end
