PALTRA model block: OTRA input gains under mismatch
* The model command gives this deck the corner's header with mismatch on and a seed of its own.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model/otra_positions.spice

.control
op
foreach position bp lp sum
  let offset = (v(inn{$position}) - v(inp{$position}))*1e3
  echo "offset_{$position}_mv = $&offset"
end
destroy

* current into the n pins, then into the p pins, at 250 kHz
foreach pin n p
  foreach position bp lp sum
    alter iinj{$position}{$pin} acmag = 1
  end
  ac lin 1 250e3 250e3
  foreach position bp lp sum
    set sensep = vsense{$position}p
    set sensen = vsense{$position}n
    let out = v(out{$position})
    let vp = v(inp{$position})
    let vn = v(inn{$position})
    let ip = i($sensep)
    let in = i($sensen)
    foreach probe out vp vn ip in
      let real = re($probe)
      let imaginary = im($probe)
      echo "$position $pin 250e3 $probe = $&real $&imaginary"
    end
  end
  foreach position bp lp sum
    alter iinj{$position}{$pin} acmag = 0
  end
  destroy
end
.endc
.end
