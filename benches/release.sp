PALTRA release: ready against the bias settling, code 8, no signal
.include circuit/paltra.spice
.include benches/fixture.spice

* stimulus
vsig sig mid dc 0
rsig sig vin 1k
vpd pdsrc 0 pwl(0 {vdd} 10n 0)
rpd pdsrc pd 1k

* Use Gear integration. The trapezoidal method rings in the supply current from one step to the next.
.option method=gear

.control
set lvl = "$&vddc"
alter vcode3 dc = $lvl

* The output source of each OTRA mirrors its bias line, so its current shows when the bias has settled. The
* timer's own edge also draws supply current, which hides the settling in the total.
save v(xdut.ready) @m.xdut.xotra1.xpout.msky130_fd_pr__pfet_01v8[id] @m.xdut.xotra2.xpout.msky130_fd_pr__pfet_01v8[id] @m.xdut.xotra3.xpout.msky130_fd_pr__pfet_01v8[id]
tran 5n 12u 0 10n
let release = -1
meas tran release when v(xdut.ready)=vddc/2 rise=1

* last time each OTRA bias sat 1% from final
let settle = 0
let measured = 0
foreach position xotra1 xotra2 xotra3
  let source = abs(@m.xdut.{$position}.xpout.msky130_fd_pr__pfet_01v8[id])
  let final = -1
  let last = -1
  meas tran final avg source from=10u to=12u
  if final > 0
    let error = abs(source - final)/final
    meas tran last when error=0.01 cross=last
  end
  if last > 0
    let measured = measured + 1
    if last > settle
      let settle = last
    end
  end
end
if (release > 0) & (measured = 3)
  let release_us = release*1e6
  let settle_us = settle*1e6
  let margin_us = release_us - settle_us
  let spare_us = 2.6 - release_us
  echo "release_us = $&release_us"
  echo "bias_settle_us = $&settle_us"
  echo "release_after_settle_us = $&margin_us"
  echo "release_before_2u6_us = $&spare_us"
else
  echo "error: release or bias settling not measured, no figures printed"
end
.endc
.end
