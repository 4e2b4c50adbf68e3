* well loop phase margins

.control

* loop jobs: 1 to 3 the well points, 4 the reference loop, 5 the clamp loop
foreach job 1 2 3 4 5
  alter @iiref[dc] = $irefnom
  alter @vsel[dc] = 0
  set runit = 1
  if $job < 4
    set runit = $founds[$job]
    set vset = $vqs[$job]
    set loopname = "well at the $pointnames[$job] point"
  end
  if $job = 4
    set vset = 0.9
    set loopname = "reference"
  end
  if $job = 5
    set vset = 0.9
    set loopname = "clamp"
  end
  * Fail a point that the sweep misses, because it may still regulate at a VREF outside the sweep.
  * The error line voids the run in signoff as an ngspice error would.
  if $runit = 0
    echo "Error: pm_deg not measured for the $loopname, because no VREF in the sweep puts the well there"
  else
    alter @vvref[dc] = $vset
    op

    * find a point where the clamp holds the well, judged from the well against VCL and from the
    * clamp amplifier's output, which sits at VDDA while the clamp is idle
    if $job = 5
      foreach attempt 0 1 2 3
        let fromclamp = abs(v(nwell) - v(xdut.x2.vcl))
        let clampdrive = v(vdda) - v(clamp_drive)
        set holds = 0
        if fromclamp < 0.01
          if clampdrive > 0.1
            set holds = 1
          end
        end
        if $holds = 0
          if $attempt = 0
            echo "well: the clamp does not hold the well at nominal IREF, stepping IREF up six times"
            alter @iiref[dc] = 3e-6
          end
          if $attempt = 1
            echo "well: the clamp does not hold the well at IREF x 6, raising VREF by 0.1 V past the deepest point"
            alter @iiref[dc] = $irefnom
            let vhigh = $vq3 + 0.1
            alter @vvref[dc] = $&vhigh
          end
          if $attempt = 2
            echo "well: the clamp does not hold the well at the raised VREF, stepping IREF up six times as well"
            alter @iiref[dc] = 3e-6
          end
          if $attempt < 3
            op
          end
        end
      end
      if $holds = 0
        set runit = 0
        echo "pm_deg skipped for the clamp loop: the loop does not regulate at this point (the clamp holds the well at none of the four settings tried)"
      end
    end
  end

  * open the loop with the test pin idle, then selected (the reference loop does not see the pin)
  set pins = ( 0 1 )
  if $job = 4
    set pins = ( 0 )
  end
  if $runit = 1
    foreach sel $pins
      if $sel = 1
        alter @vsel[dc] = $vddv
        op
        set pin = selected
      else
        set pin = idle
      end

      * call a well point regulating when the OTA inputs sit near their usual offset
      let drop = v(vdda) - v(nwell)
      let inputs = v(xdut.x2.vs) - v(xdut.x2.vht)
      let toclamp = v(nwell) - v(xdut.x2.vcl)
      let clampdrive = v(vdda) - v(clamp_drive)
      echo "well: $loopname, pin $pin, NWELL at VDDA - $&drop V and VCL + $&toclamp V, VS - VHT $&inputs V, CLAMP_DRIVE at VDDA - $&clampdrive V"
      set regulates = 1
      if $job < 4
        if inputs < -0.01
          set regulates = 0
        end
        if inputs > 0.06
          set regulates = 0
        end
        if toclamp < 0.01
          set regulates = 0
        end
        if drop < 0.01
          set regulates = 0
        end
        if clampdrive > 0.1
          set regulates = 0
        end
      end
      if $regulates = 0
        echo "pm_deg skipped for the $loopname, pin $pin: the loop does not regulate at this point"
      else

        * log every loop device short of its saturation voltage, from labelled nodes
        * Each voltage is the largest of tt, ss_cold and ff_hot at the half point (well_devices, schematic).
        let mg_mrt = v(vdda) - v(xdut.x2.rt) - 0.15
        let mg_mot = v(xdut.x2.ot) - 0.15
        let mg_mo1 = v(xdut.x2.od) - v(xdut.x2.ot) - 0.14
        let mg_mo2 = v(well_drive) - v(xdut.x2.ot) - 0.14
        let mg_mo4 = v(vdda) - v(well_drive) - 0.13
        let mg_mat = v(xdut.x2.at) - 0.15
        let mg_ma1 = v(xdut.x2.ad) - v(xdut.x2.at) - 0.13
        let mg_ma2 = v(ref_drive) - v(xdut.x2.at) - 0.13
        let mg_ma4 = v(vdda) - v(ref_drive) - 0.15
        let mg_mf = v(xdut.x2.vcl) - v(xdut.x2.vr1) - 0.14
        let mg_mct = v(xdut.x2.ct) - 0.15
        let mg_mc1 = v(xdut.x2.cd) - v(xdut.x2.ct) - 0.14
        let mg_mc2 = v(clamp_drive) - v(xdut.x2.ct) - 0.13
        let mg_mc4 = v(vdda) - v(clamp_drive) - 0.17
        let mg_mcp = v(vdda) - v(nwell) - 0.13
        set checked = ( mrt mot mo1 mo2 mo4 )
        if $job = 4
          set checked = ( mat ma1 ma2 ma4 mf )
        end
        if $job = 5
          set checked = ( mct mc1 mc2 mc4 mcp )
        end
        let nshort = 0
        foreach dev $checked
          let margin = mg_{$dev}
          if margin < 0
            echo "well: $loopname, pin $pin, $dev out of saturation, vds short of vdsat by $&margin V"
            let nshort = nshort + 1
          end
        end
        if nshort = 0
          echo "well: $loopname, pin $pin, every loop device saturated"
        end

        * Tian's method at the loop's port pair
        if $job < 4
          set vinj = vwl
          set iinj = iwl
          set anode = well_drive
          set bnode = nwell
        end
        if $job = 4
          set vinj = vrl
          set iinj = irl
          set anode = ref_drive
          set bnode = ref_gate
        end
        if $job = 5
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

        * Fail a gain that starts below one or never falls through it, because neither shows that the
        * loop does not regulate. The well points and the clamp have passed their tests above.
        if tlow > 1
          if thigh < 1

            * interpolate the first fall through unity gain in log frequency
            let logf = log10(real(frequency))
            let logm = log10(tm)
            let count = length(tm)
            let j = 1
            let found = 0
            let fu = 0
            let phu = 0
            while j < count
              if found = 0
                if tm[j] < 1
                  let x = logm[j-1] / (logm[j-1] - logm[j])
                  let fu = exp(2.302585093 * (logf[j-1] + x * (logf[j] - logf[j-1])))
                  let phu = tp[j-1] + x * (tp[j] - tp[j-1])
                  let found = 1
                end
              end
              let j = j + 1
            end
            let pm = 180 + phu
            if pm > 180
              let pm = pm - 360
            end
            let fuk = fu / 1e3
            let dcg = 20 * log10(tlow)
            echo "well: $loopname loop, pin $pin, low-frequency gain $&dcg dB, unity gain at $&fuk kHz"
            echo "pm_deg = $&pm"
          else
            echo "Error: pm_deg not measured for the $loopname loop, pin $pin, because the loop gain has no unity-gain crossing below 100 MHz"
          end
        else
          echo "Error: pm_deg not measured for the $loopname loop, pin $pin, because the loop gain is below one at 10 Hz"
        end
      end
    end
  end
end
alter @iiref[dc] = $irefnom
alter @vsel[dc] = 0
.endc
