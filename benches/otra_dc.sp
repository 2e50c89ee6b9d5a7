PALTRA otra_dc: headroom and reference current of the OTRA schematic
.include circuit/paltra_otra.spice
.include benches/otra_fixture.spice

.control
let headroom = 1e30

* worst margin beyond vdsat, both positions
op
foreach dev xnref xnnbias xnpcas xnncas xnp1 xnn1 xnsinkp1 xnsinkn1 xnmirrorc1 xnmirror1 xnsinkc1 xnsink1 xnout1
  foreach pos xint xsum
    let margin = @m.{$pos}.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.{$pos}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
    if margin < headroom
      let const.headroom = margin
    end
  end
end
foreach dev xpbias1 xpref1 xpnbias1 xpnbiasc xppcas xpncas xpsourcep1 xpsourcen1 xpfoldp1 xpfoldn1 xpout1
  foreach pos xint xsum
    let margin = @m.{$pos}.{$dev}.msky130_fd_pr__pfet_01v8[vds] - @m.{$pos}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat]
    if margin < headroom
      let const.headroom = margin
    end
  end
end

* figures
let headroom_mv = headroom*1000
let reference_ua = @m.xsum.xnref.msky130_fd_pr__nfet_01v8[id]*1e6
echo "headroom_mv = $&headroom_mv"
echo "reference_ua = $&reference_ua"
.endc
.end
