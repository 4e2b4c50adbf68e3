* well rails

.control

* restore the breakpoints every 5 ns from 4 to 164 ns after each rising clock edge, because a
* stepped IREF moves the decision far from where the enable steps put them
foreach k 0 1 2 3 4 5 6 7
  let breaktime = (316.5 + $k * 20) * 1e-9
  alter @vbrk{$k}[pulse] = [ 0 1 $&breaktime 5n 5n 5n 625n ]
end

* hold EN high at VREF = 0.9 V, then step IREF and select the test pin
alter @vvref[dc] = 0.9
alter @ven[dc] = $vddv
alter @ven[pulse] = [ $vddv $vddv 0 200p 200p 1 2 ]
save v(nwell) v(xdut.x2.vs) v(xdut.x2.vht) v(xdut.x2.vcl) v(clamp_drive) v(vdda)
foreach scale $railscales
  foreach sel 0 1
    let irefval = $scale * $irefnom
    let selv = $sel * $vddv
    alter @iiref[dc] = $&irefval
    alter @vsel[dc] = $&selv
    alter @vsel[pulse] = [ $&selv $&selv 0 200p 200p 1 2 ]
    if $sel = 0
      set pin = idle
    else
      set pin = selected
    end
    op

    * call the well railed at the supply when the OTA inputs sit far below their usual offset, and at
    * the clamp when the clamp amplifier has left its top rail to drive MCP
    let drop = v(vdda) - v(nwell)
    let toclamp = v(nwell) - v(xdut.x2.vcl)
    let inputs = v(xdut.x2.vs) - v(xdut.x2.vht)
    let clampdrive = v(vdda) - v(clamp_drive)
    set offsetv = "$&inputs"
    set state = 0
    if drop < 0.03
      if inputs < -0.01
        set state = 1
      end
    end
    if abs(toclamp) < 0.03
      if clampdrive > 0.1
        set state = 2
      end
    end
    if $state = 0
      echo "rail_mv skipped for IREF x $scale, pin $pin: the well does not rail (NWELL at VDDA - $&drop V, VS - VHT $&inputs V, CLAMP_DRIVE at VDDA - $&clampdrive V)"
    else

      * average the railed well over two clock cycles with the clock running
      * Bound the step at 2 ns, because with 10 ns some mismatch samples at ss_cold stop with a timestep too small.
      tran 12.5n 2.5u 0 2n

      * Fail a stopped transient with an error line, which voids the run in signoff.
      let tend = time[length(time) - 1]
      if tend < 2.49e-6
        echo "Error: rail_mv not measured for IREF x $scale, pin $pin, because the transient stopped at $&tend s"
      else
        linearize v(nwell) v(xdut.x2.vcl)
        let inwindow = time ge 1.25e-6
        let nwavg = mean(v(nwell) * inwindow) / mean(inwindow)
        let vclavg = mean(v(xdut.x2.vcl) * inwindow) / mean(inwindow)
        if $state = 1
          let railmv = ($vddv - nwavg) * 1e3
          set railname = supply
        else
          let railmv = abs(nwavg - ($vddv - 0.4)) * 1e3
          set railname = clamp
        end
        let fromvcl = (nwavg - vclavg) * 1e3
        echo "well: IREF x $scale, pin $pin, well at the $railname, VS - VHT $offsetv V, NWELL $&fromvcl mV from VCL"
        echo "rail_mv = $&railmv"
      end
    end
  end
end
alter @iiref[dc] = $irefnom
alter @vsel[dc] = 0
alter @vsel[pulse] = [ 0 0 0 200p 200p 1 2 ]
.endc
