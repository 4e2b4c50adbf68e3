eurysar well bias device operating points

.include $ROOT/benches/well/well_circuit.sp
.include $ROOT/benches/well/well_setup.sp
.include $ROOT/benches/well/well_points.sp

.control
set wb = n.xdut.x2
set pdevs = ( md mrt mpl mo4 ma4 mc4 mcp mb1 mb5 mb6 mb7 )
set ndevs = ( mot mo1 mo2 mat ma1 ma2 mf mct mc1 mc2 mb2 mb3 mb4 )

* list each device at the half point, then with the well railed
foreach job 1 2 3
  alter @iiref[dc] = $irefnom
  alter @vvref[dc] = 0.9
  if $job = 1
    set case = half
    alter @vvref[dc] = $vq2
  end
  if $job = 2
    set case = clamp
    alter @iiref[dc] = 3e-6
  end
  if $job = 3
    set case = supply
    alter @iiref[dc] = 0.125e-6
  end
  op
  let drop = v(vdda) - v(nwell)
  let inputs = v(xdut.x2.vs) - v(xdut.x2.vht)
  echo "well_devices: $case, NWELL at VDDA - $&drop V, VS - VHT $&inputs V"
  foreach dev $pdevs
    let vds = abs(@{$wb}.x{$dev}.nsg13_lv_pmos[vds])
    let vdsat = abs(@{$wb}.x{$dev}.nsg13_lv_pmos[vdss])
    let ids = abs(@{$wb}.x{$dev}.nsg13_lv_pmos[ids]) * 1e9
    echo "well_devices: $case $dev vds $&vds V, vdsat $&vdsat V, current $&ids nA"
  end
  foreach dev $ndevs
    let vds = abs(@{$wb}.x{$dev}.nsg13_lv_nmos[vds])
    let vdsat = abs(@{$wb}.x{$dev}.nsg13_lv_nmos[vdss])
    let ids = abs(@{$wb}.x{$dev}.nsg13_lv_nmos[ids]) * 1e9
    echo "well_devices: $case $dev vds $&vds V, vdsat $&vdsat V, current $&ids nA"
  end
end
echo "well_devices: done"
.endc
.end
