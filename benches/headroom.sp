* Alfrin headroom at 0, 10 and 20 uA of light
.include benches/fixture.sp
Vdd vdd 0 {vdd}
Ilight vpd pd dc 10u

.control
set num_threads=1
* worst cases are kept in variables because every op starts a new plot
set tail_worst = 10
set cascode_worst = 10
set damc_worst = 10
set input_worst = 10
set switch_worst = 0
foreach light 0 10u 20u
  alter Ilight dc = $light
  op
  * TAILS
  let vsd = vector(6)
  let vsd[0] = v(vdd) - v(xrx.xlane.xpath.xcell1.tail)
  let vsd[1] = v(vdd) - v(xrx.xlane.xpath.xcell2.tail)
  let vsd[2] = v(vdd) - v(xrx.xlane.xpath.xcell3.tail)
  let vsd[3] = v(vdd) - v(xrx.xlane.xpath.xbuffer.tail)
  let vsd[4] = v(vdd) - v(xrx.xlane.xdoc.tail_damc)
  let vsd[5] = v(vdd) - v(xrx.xlane.xdoc.tail_corr)
  let low = vecmin(vsd)
  if low < $tail_worst
    set tail_worst = "$&low"
  end
  * TIA CASCODES
  let margin = vector(2)
  let margin[0] = v(xrx.xlane.tia_sig) - v(xrx.xlane.xpath.xtia_sig.mid) - @m.xrx.xlane.xpath.xtia_sig.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[1] = v(xrx.xlane.tia_dum) - v(xrx.xlane.xpath.xtia_dum.mid) - @m.xrx.xlane.xpath.xtia_dum.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let low = vecmin(margin)
  if low < $cascode_worst
    set cascode_worst = "$&low"
  end
  let margin[0] = v(xrx.xlane.xpath.xtia_sig.mid) - @m.xrx.xlane.xpath.xtia_sig.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin[1] = v(xrx.xlane.xpath.xtia_dum.mid) - @m.xrx.xlane.xpath.xtia_dum.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let low = vecmin(margin)
  if low < $input_worst
    set input_worst = "$&low"
  end
  * DAMC PAIR
  let pair = vector(2)
  let pair[0] = v(xrx.xlane.xdoc.tail_damc) - v(xrx.xlane.xdoc.drainp)
  let pair[1] = v(xrx.xlane.xdoc.tail_damc) - v(xrx.xlane.xdoc.drainn)
  let low = vecmin(pair)
  if low < $damc_worst
    set damc_worst = "$&low"
  end
  * RAIL SWITCH
  let drop = v(vdd) - v(xrx.xlane.xpath.xrail.feed)
  if drop > $switch_worst
    set switch_worst = "$&drop"
  end
  let offset_mv = (v(outp) - v(outn)) * 1e3
  set offset_mv = "$&offset_mv"
end
let cascode_margin_mv = $cascode_worst * 1e3
let input_margin_mv = $input_worst * 1e3
echo "min_tail_vsd = $tail_worst"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "input_margin_mv = $&input_margin_mv"
echo "damc_vsd = $damc_worst"
let rail_switch_mv = $switch_worst * 1e3
echo "rail_switch_mv = $&rail_switch_mv"
echo "offset_20ua_mv = $offset_mv"
.endc
.end
