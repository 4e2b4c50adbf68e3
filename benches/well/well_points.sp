* well loop points inside the span

.control

* find VREF that puts the well a quarter, a half and three quarters of the way from VDDA to VCL
* VCL moves with VREF, so the span is read at each step of the sweep.
echo "well: sweeping VREF with EN high"
dc Vvref 0.5 1.3 0.005
foreach tg 1 2 3
  let d = v(nwell) - v(vdda) + $tg / 4 * (v(vdda) - v(xdut.x2.vcl))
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
  set vq{$tg} = "$&xv"
  set found{$tg} = "$&xf"
end
set pointnames = ( quarter half three-quarter )
set vqs = ( $vq1 $vq2 $vq3 )
set founds = ( $found1 $found2 $found3 )
echo "well: VREF for the quarter, half and three-quarter points: $vq1 $vq2 $vq3 (found $found1 $found2 $found3)"
.endc
