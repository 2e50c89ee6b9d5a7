PALTRA model block: OTRA transresistance, input resistance and noise in its positions
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/model/otra_positions.spice

.control
op
destroy

* current into the n pins, then into the p pins
foreach pin n p
  foreach frequency 0.01 250e3
    foreach position bp lp sum
      alter iinj{$position}{$pin} acmag = 1
    end
    ac lin 1 $frequency $frequency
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
        echo "$position $pin $frequency $probe = $&real $&imaginary"
      end
    end
    foreach position bp lp sum
      alter iinj{$position}{$pin} acmag = 0
    end
    destroy
  end
end

* input current noise at the n pins, 150 to 400 kHz
foreach position bp lp sum
  noise v(out{$position}) iinj{$position}n dec 50 150k 400k
  setplot noise1
  wrdata noise_{$position}.txt inoise_spectrum
  destroy all
end
.endc
.end
