eurysar well loop: stability, start-up and rails

* supplies, the comparator tail fed through its own 0 V source
Vvdda vdda 0 {vdd}
Vtail vdda vtail 0
Vvref vref_src 0 {vref}
Rvref vref_src vref 200
Cvref vref 0 10p
Iiref iref 0 dc 0.5u
Riref iref 0 200Meg

* clock at 1.6 MHz, enable and test select, 200 ps edges through a source resistance
Vclk clk_src 0 pulse(0 {vdd} 312.5n 200p 200p 312.3n 625n)
Rclk clk_src clk 500
Ven en_src 0 dc 0 pulse(0 {vdd} 1u 200p 200p 1 2)
Ren en_src en 500
Vsel sel_src 0 dc 0
Rsel sel_src test_sel 500

* DAC-sized top plates 20 mV apart about the common mode, so that no decision is metastable
Vinp inp_bias 0 0.46
Rinp inp inp_bias 100k
Cinp inp 0 1.6p
Vinn inn_bias 0 0.44
Rinn inn inn_bias 100k
Cinn inn 0 1.6p

* loop breaks for Tian's method, joined at DC
Vwl well_drive nwell dc 0 ac 0
Iwl 0 nwell dc 0 ac 0
Vrl ref_drive ref_gate dc 0 ac 0
Irl 0 ref_gate dc 0 ac 0
Vcl clamp_drive clamp_gate dc 0 ac 0
Icl 0 clamp_gate dc 0 ac 0

* device under test and its loads
Xdut inp inn clk outp outn vcm vref iref en nwell well_drive ref_drive ref_gate clamp_drive clamp_gate vtail vdda 0 comparator_core
Coutp outp 0 5f
Coutn outn 0 5f
Cvcm vcm 0 50f
Xmux nwell test_out test_sel en vdda 0 test_mux
Rload test_out 0 10Meg
Cload test_out 0 20p

* force short steps through each latch decision, where the comparator otherwise collapses the timestep
Vbrk0 brk0 0 pulse(0 1 316.5n 1.25n 1.25n 1.25n 625n)
Rbrk0 brk0 0 1k
Vbrk1 brk1 0 pulse(0 1 321.5n 1.25n 1.25n 1.25n 625n)
Rbrk1 brk1 0 1k
Vbrk2 brk2 0 pulse(0 1 326.5n 1.25n 1.25n 1.25n 625n)
Rbrk2 brk2 0 1k
Vbrk3 brk3 0 pulse(0 1 331.5n 1.25n 1.25n 1.25n 625n)
Rbrk3 brk3 0 1k
Vbrk4 brk4 0 pulse(0 1 336.5n 1.25n 1.25n 1.25n 625n)
Rbrk4 brk4 0 1k
Vbrk5 brk5 0 pulse(0 1 341.5n 1.25n 1.25n 1.25n 625n)
Rbrk5 brk5 0 1k
Vbrk6 brk6 0 pulse(0 1 346.5n 1.25n 1.25n 1.25n 625n)
Rbrk6 brk6 0 1k
Vbrk7 brk7 0 pulse(0 1 351.5n 1.25n 1.25n 1.25n 625n)
Rbrk7 brk7 0 1k

* targets a quarter, a half and three quarters down the span
Vq1 target1 vdda -0.1
Vq2 target2 vdda -0.2
Vq3 target3 vdda -0.3

.control
set num_threads=1

* shunt every node with 1 TOhm, which draws at most 1 pA and keeps no node floating
option rshunt=1e12
set irefnom = 0.5e-6
set wellnet = n.xdut.x2
set otadevs = ( n.xdut.x2.xmrt.nsg13_lv_pmos n.xdut.x2.xmot.nsg13_lv_nmos n.xdut.x2.xmo1.nsg13_lv_nmos n.xdut.x2.xmo2.nsg13_lv_nmos n.xdut.x2.xmo3.nsg13_lv_pmos n.xdut.x2.xmo4.nsg13_lv_pmos )
set refdevs = ( n.xdut.x2.xmat.nsg13_lv_nmos n.xdut.x2.xma1.nsg13_lv_nmos n.xdut.x2.xma2.nsg13_lv_nmos n.xdut.x2.xma3.nsg13_lv_pmos n.xdut.x2.xma4.nsg13_lv_pmos n.xdut.x2.xmf.nsg13_lv_nmos )
set clampdevs = ( n.xdut.x2.xmct.nsg13_lv_nmos n.xdut.x2.xmc1.nsg13_lv_nmos n.xdut.x2.xmc2.nsg13_lv_nmos n.xdut.x2.xmc3.nsg13_lv_pmos n.xdut.x2.xmc4.nsg13_lv_pmos n.xdut.x2.xmcp.nsg13_lv_pmos )
set plegs = ( md mrt mpl )
set nlegs = ( mot mat mct mf )

* read the supply and hold EN high for the DC work
echo "well_loop: operating point with EN low"
op
let vddval = v(vdda)
set vddv = "$&vddval"
let nwoff = v(nwell)
echo "well_loop: EN low, NWELL at $&nwoff V, VDDA at $vddv V"
alter @ven[dc] = $vddv
alter @ven[pulse] = [ $vddv $vddv 0 200p 200p 1 2 ]

* find VREF for each regulating point
echo "well_loop: sweeping VREF with EN high"
dc Vvref 0.5 1.3 0.005
foreach tg 1 2 3
  let d = v(nwell) - v(target$tg)
  let vs = v(vref_src)
  let n = length(d)
  let xv = 0
  let xf = 0
  let j = 1
  while j < n
    if xf = 0
      if d[j-1] > 0
        if d[j] <= 0
          let xv = vs[j-1] + (vs[j] - vs[j-1]) * d[j-1] / (d[j-1] - d[j])
          let xf = 1
        end
      end
    end
    let j = j + 1
  end
  if $tg = 1
    set vqa = "$&xv"
    set founda = "$&xf"
  end
  if $tg = 2
    set vqb = "$&xv"
    set foundb = "$&xf"
  end
  if $tg = 3
    set vqc = "$&xv"
    set foundc = "$&xf"
  end
end
echo "well_loop: VREF for the quarter, half and three-quarter points: $vqa $vqb $vqc (found $founda $foundb $foundc)"

* loop jobs: 0 to 2 the well points, 3 the reference loop, 4 the clamp loop
foreach job 0 1 2 3 4
  set runit = 0
  alter @iiref[dc] = $irefnom
  if $job = 0
    set runit = $founda
    set vset = $vqa
    set loopname = "well at VDDA - 0.1 V"
  end
  if $job = 1
    set runit = $foundb
    set vset = $vqb
    set loopname = "well at VDDA - 0.2 V"
  end
  if $job = 2
    set runit = $foundc
    set vset = $vqc
    set loopname = "well at VDDA - 0.3 V"
  end
  if $job = 3
    set runit = 1
    set vset = 0.9
    set loopname = "reference"
  end
  if $job = 4
    set runit = 1
    set vset = 0.9
    set loopname = "clamp"
  end
  if $runit = 0
    echo "pm_deg skipped for the $loopname point: no VREF in the sweep puts the well there"
  else
    alter @vvref[dc] = $vset
    op
    if $job = 4
      foreach attempt 0 1 2 3
        let above = abs(v(nwell) - v(xdut.x2.vcl))
        let clampfrac = abs(@n.xdut.x2.xmcp.nsg13_lv_pmos[ids]) / abs(@n.xdut.x2.xmot.nsg13_lv_nmos[ids])
        set holds = 0
        if above < 0.03
          if clampfrac > 0.1
            set holds = 1
          end
        end
        if $holds = 0
          if $attempt = 0
            echo "well_loop: the clamp does not hold the well at nominal IREF, stepping IREF up six times"
            alter @iiref[dc] = 3e-6
          end
          if $attempt = 1
            echo "well_loop: the clamp does not hold the well at IREF x 6, raising VREF by 0.1 V past the deepest regulating point"
            alter @iiref[dc] = $irefnom
            let vhigh = $vqc + 0.1
            alter @vvref[dc] = $&vhigh
          end
          if $attempt = 2
            echo "well_loop: the clamp does not hold the well at the raised VREF, stepping IREF up six times as well"
            alter @iiref[dc] = 3e-6
          end
          if $attempt < 3
            op
          end
        end
      end
      if $holds = 0
        set runit = 0
        echo "pm_deg skipped for the clamp loop: the clamp does not hold the well"
      else
        echo "well_loop: clamp loop point, well $&above V from VCL, clamp sourcing $&clampfrac of the OTA tail"
      end
    end
  end
  if $runit = 1
    if $job < 3
      set devs = ( $otadevs )
      let reg = abs(v(xdut.x2.vs) - v(xdut.x2.vht))
      echo "well_loop: $loopname point, OTA inputs $&reg V apart"
    end
    if $job = 3
      set devs = ( $refdevs )
    end
    if $job = 4
      set devs = ( $clampdevs )
    end
    foreach dev $devs
      let margin = abs(@{$dev}[vds]) - abs(@{$dev}[vdss])
      if margin < 0
        set runit = 0
        echo "pm_deg skipped for the $loopname point: $dev out of saturation, vds short of vdsat by $&margin V"
      end
    end
  end
  if $runit = 1
    if $job < 3
      set vinj = vwl
      set iinj = iwl
      set anode = well_drive
      set bnode = nwell
    end
    if $job = 3
      set vinj = vrl
      set iinj = irl
      set anode = ref_drive
      set bnode = ref_gate
    end
    if $job = 4
      set vinj = vcl
      set iinj = icl
      set anode = clamp_drive
      set bnode = clamp_gate
    end
    alter @{$vinj}[acmag] = 1
    alter @{$iinj}[acmag] = 0
    ac dec 20 10 100meg
    let tv = -v($anode) / v($bnode)
    set vplot = $curplot
    alter @{$vinj}[acmag] = 0
    alter @{$iinj}[acmag] = 1
    ac dec 20 10 100meg
    let ti = -i($vinj) / (1 + i($vinj))
    let tl = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
    let tm = mag(tl)
    let tp = 180 / pi * cph(tl)
    alter @{$iinj}[acmag] = 0
    let tlow = tm[0]
    let thigh = tm[length(tm) - 1]
    if tlow > 1
      if thigh < 1
        meas ac fu when tm=1 fall=1
        meas ac phu find tp at=fu
        let pm = 180 + phu
        if pm > 180
          let pm = pm - 360
        end
        let fuk = fu / 1e3
        let dcg = 20 * log10(tlow)
        echo "well_loop: $loopname loop, low-frequency gain $&dcg dB, unity gain at $&fuk kHz"
        echo "pm_deg = $&pm"
      else
        echo "pm_deg skipped for the $loopname loop: no unity-gain crossing below 100 MHz"
      end
    else
      echo "pm_deg skipped for the $loopname loop: loop gain below one at 10 Hz"
    end
  end
end
alter @iiref[dc] = $irefnom

* enable steps with the clock running
alter @ven[dc] = 0
alter @ven[pulse] = [ 0 $vddv 1u 200p 200p 1 2 ]
save v(nwell)
foreach k 0 1 2
  set runit = 0
  if $k = 0
    set runit = $founda
    set vset = $vqa
    set pointname = "VDDA - 0.1 V"
  end
  if $k = 1
    set runit = $foundb
    set vset = $vqb
    set pointname = "VDDA - 0.2 V"
  end
  if $k = 2
    set runit = $foundc
    set vset = $vqc
    set pointname = "VDDA - 0.3 V"
  end
  if $runit = 0
    echo "settle_us skipped at $pointname: no VREF puts the well there"
  else
    alter @vvref[dc] = $vset
    echo "well_loop: enable step at VREF = $vset V, well aimed at $pointname"
    tran 12.5n 57.5u 0 10n
    let tend = time[length(time) - 1]
    if tend < 57.4e-6
      echo "settle_us skipped at $pointname: the transient stopped at $&tend s"
      continue
    end
    linearize v(nwell)
    meas tran ripple pp v(nwell) from=55.625u to=57.5u
    let ripmv = ripple * 1e3

    * sample the well just before each rising and each falling clock edge
    let nw = v(nwell)
    let last = 91
    let lowfin = nw[last * 50 + 24]
    let highfin = nw[last * 50 + 49]
    let tsettle = 0
    let cyc = 0
    while cyc <= last
      let dlow = abs(nw[cyc * 50 + 24] - lowfin)
      let dhigh = abs(nw[cyc * 50 + 49] - highfin)
      if dlow > 1e-3
        let tsettle = cyc * 625e-9 + 612.5e-9
      end
      if dhigh > 1e-3
        let tsettle = (cyc + 1) * 625e-9 + 300e-9
      end
      let cyc = cyc + 1
    end
    echo "well_loop: settled NWELL $&lowfin V before the rising edge and $&highfin V before the falling edge, ripple $&ripmv mV peak to peak"
    if tsettle > 0
      let settle = (tsettle - 1e-6) * 1e6
      echo "settle_us = $&settle"
    else
      echo "settle_us skipped at $pointname: the well never leaves 1 mV of its final value"
    end
  end
end

* rails at VREF = 0.9 V, nominal IREF and IREF stepped down and up, test pin idle and selected
alter @vvref[dc] = 0.9
alter @ven[dc] = $vddv
alter @ven[pulse] = [ $vddv $vddv 0 200p 200p 1 2 ]
save v(nwell) v(xdut.x2.vs) v(xdut.x2.vht)
foreach leg $plegs
  save @{$wellnet}.x{$leg}.nsg13_lv_pmos[ids]
end
foreach leg $nlegs
  save @{$wellnet}.x{$leg}.nsg13_lv_nmos[ids]
end
foreach scale 1 0.25 3
  foreach sel 0 1
    let irefval = $scale * $irefnom
    let selv = $sel * $vddv
    alter @iiref[dc] = $&irefval
    alter @vsel[dc] = $&selv
    op
    let drop = $vddv - v(nwell)
    let toclamp = v(nwell) - ($vddv - 0.4)
    let sinkfrac = abs(@n.xdut.x2.xmo2.nsg13_lv_nmos[ids]) / abs(@n.xdut.x2.xmot.nsg13_lv_nmos[ids])
    let clampfrac = abs(@n.xdut.x2.xmcp.nsg13_lv_pmos[ids]) / abs(@n.xdut.x2.xmot.nsg13_lv_nmos[ids])

    * call the well railed at the supply when the OTA sinks under a third of its tail (two thirds when
    * balanced), and at the clamp when the clamp sources over a tenth of it
    set state = 0
    if drop < 0.03
      if sinkfrac < 0.33
        set state = 1
      end
    end
    if abs(toclamp) < 0.03
      if clampfrac > 0.1
        set state = 2
      end
    end
    if $sel = 0
      set pin = idle
    else
      set pin = selected
    end
    if $state = 0
      echo "rail_mv skipped for IREF x $scale, pin $pin: the well regulates at VDDA - $&drop V, OTA sinking $&sinkfrac of its tail, clamp sourcing $&clampfrac"
    else
      * a 2 ns step limit, because with 10 ns some mismatch samples at ss_cold stop with a timestep too small
      tran 12.5n 5u 0 2n
      meas tran nwavg avg v(nwell) from=2.5u to=5u
      if $state = 1
        let railmv = ($vddv - nwavg) * 1e3
        set railname = supply
      else
        let railmv = abs(nwavg - ($vddv - 0.4)) * 1e3
        set railname = clamp
      end
      echo "well_loop: IREF x $scale, pin $pin, well at the $railname"
      echo "rail_mv = $&railmv"
      if $sel = 0
        foreach leg $plegs
          meas tran legi avg @{$wellnet}.x{$leg}.nsg13_lv_pmos[ids] from=2.5u to=5u
          let legna = abs(legi) * 1e9
          echo "leg_na_{$railname}_{$leg} = $&legna"
        end
        foreach leg $nlegs
          meas tran legi avg @{$wellnet}.x{$leg}.nsg13_lv_nmos[ids] from=2.5u to=5u
          let legna = abs(legi) * 1e9
          echo "leg_na_{$railname}_{$leg} = $&legna"
        end
      end
    end
  end
end
echo "well_loop: done"
.endc
.end
