rf_col read from the word line to the sense amplifier's rails, column alone

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* STIMULUS
* Four 5 ns cycles: write 0 into word 0, write 1 into word 1, read word 0, read word 1. Precharge is
* off from 1 ns to 4 ns of each cycle and the word line is up from 1.2 ns to 3.5 ns. SAE is set
* again after a first pass so that it crosses 50% exactly 0.6 ns after the word line does.
VPCH pch_src 0 PWL(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0
+ 11n 0 11.1n {vdd} 14n {vdd} 14.1n 0 16n 0 16.1n {vdd} 19n {vdd} 19.1n 0)
XBPCH pch_b pch_src vbench 0 sg13g2_buf_8
VWL0 wl0_src 0 PWL(0 {vdd} 1.2n {vdd} 1.3n 0 3.5n 0 3.6n {vdd} 11.2n {vdd} 11.3n 0 13.5n 0 13.6n {vdd})
XBWL0 wl0 wl0_src vbench 0 sg13g2_inv_4
VWL1 wl1_src 0 PWL(0 {vdd} 6.2n {vdd} 6.3n 0 8.5n 0 8.6n {vdd} 16.2n {vdd} 16.3n 0 18.5n 0 18.6n {vdd})
XBWL1 wl1 wl1_src vbench 0 sg13g2_inv_4
VIDLE wl_idle 0 {vdd}
XBWL2 wl2 wl_idle vbench 0 sg13g2_inv_4
XBWL3 wl3 wl_idle vbench 0 sg13g2_inv_4
XBWL4 wl4 wl_idle vbench 0 sg13g2_inv_4
XBWL5 wl5 wl_idle vbench 0 sg13g2_inv_4
XBWL6 wl6 wl_idle vbench 0 sg13g2_inv_4
XBWL7 wl7 wl_idle vbench 0 sg13g2_inv_4
XBWL8 wl8 wl_idle vbench 0 sg13g2_inv_4
XBWL9 wl9 wl_idle vbench 0 sg13g2_inv_4
XBWL10 wl10 wl_idle vbench 0 sg13g2_inv_4
XBWL11 wl11 wl_idle vbench 0 sg13g2_inv_4
XBWL12 wl12 wl_idle vbench 0 sg13g2_inv_4
XBWL13 wl13 wl_idle vbench 0 sg13g2_inv_4
XBWL14 wl14 wl_idle vbench 0 sg13g2_inv_4
XBWL15 wl15 wl_idle vbench 0 sg13g2_inv_4
VWDEN wden_src 0 PWL(0 0 1.2n 0 1.3n {vdd} 3.5n {vdd} 3.6n 0 6.2n 0 6.3n {vdd} 8.5n {vdd} 8.6n 0)
XBWDEN wden wden_src vbench 0 sg13g2_buf_8
VDATA d_src 0 PWL(0 0 4.5n 0 4.6n {vdd} 9.5n {vdd} 9.6n 0)
XBD d d_src vbench 0 sg13g2_buf_2
VSAE sae_src 0 PWL(0 0 11.8n 0 11.9n {vdd} 13.7n {vdd} 13.8n 0 16.8n 0 16.9n {vdd} 18.7n {vdd} 18.8n 0)
XBSAE sae sae_src vbench 0 sg13g2_buf_8

* FLIP BIT 0 AND ITS RAILS
VLOW low 0 0
XBF f low vbench 0 sg13g2_buf_2
XBF1 f1 low vbench 0 sg13g2_buf_2
XBF0 f0 vbench vbench 0 sg13g2_buf_2

* LOADS
* Each word line carries the gates and wire of the fifteen other columns (estimate), and S_B and R_B
* the two NAND inputs of the output latch and a short wire.
XCWL0 wl0 0 cparasitic c=28f
XCWL1 wl1 0 cparasitic c=28f
XCWL2 wl2 0 cparasitic c=28f
XCWL3 wl3 0 cparasitic c=28f
XCWL4 wl4 0 cparasitic c=28f
XCWL5 wl5 0 cparasitic c=28f
XCWL6 wl6 0 cparasitic c=28f
XCWL7 wl7 0 cparasitic c=28f
XCWL8 wl8 0 cparasitic c=28f
XCWL9 wl9 0 cparasitic c=28f
XCWL10 wl10 0 cparasitic c=28f
XCWL11 wl11 0 cparasitic c=28f
XCWL12 wl12 0 cparasitic c=28f
XCWL13 wl13 0 cparasitic c=28f
XCWL14 wl14 0 cparasitic c=28f
XCWL15 wl15 0 cparasitic c=28f
XCS s_b 0 cparasitic c=3f
XCR r_b 0 cparasitic c=3f

XDUT wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b sae wden d f f1 f0 s_b r_b vdd 0 rf_col

.control
* The latch nodes carry the names that the extraction gives them, so the bench runs on the drawn
* column only and stops on the schematic.
save v(vdd) v(wl0) v(wl1) v(sae) v(xdut.d1) v(xdut.d0) v(s_b) v(r_b) v(xdut.bl) v(xdut.blb) v(xdut.xsa_lt) v(xdut.xsa_lc)
let worst = -1
let latch_worst = -1
let drive_worst = -1
let split_worst = -1

* Cycle 2 reads 0 into D0, cycle 3 reads 1 into D1.
foreach pass 1 2
  tran 5p 20n
  let vfull = v(vdd)[0]
  set vfull = "$&vfull"
  let half = vfull / 2
  let lag2 = -1
  let lag3 = -1
  foreach cycle 2 3
    let start = 5n * $cycle
    let wl_at = -1
    let sae_at = -1
    let rail_at = -1
    let stray = 1
    if $cycle eq 2
      meas tran wl_at when v(wl0)=$&half rise=1 td=$&start
      meas tran rail_at when v(xdut.d0)=$&half rise=1 td=$&start
      let window = start + 3.6n
      meas tran stray max v(xdut.d1) from=$&start to=$&window
    else
      meas tran wl_at when v(wl1)=$&half rise=1 td=$&start
      meas tran rail_at when v(xdut.d1)=$&half rise=1 td=$&start
      let window = start + 3.6n
      meas tran stray max v(xdut.d0) from=$&start to=$&window
    end
    meas tran sae_at when v(sae)=$&half rise=1 td=$&start
    if wl_at lt start or sae_at lt start
      echo word line or SAE missing in cycle $cycle
      quit 1
    end
    if $cycle eq 2
      let lag2 = sae_at - wl_at
    else
      let lag3 = sae_at - wl_at
    end
    if $pass eq 2
      if rail_at lt sae_at or stray gt 0.1 * vfull
        echo cycle $cycle read the wrong value
        quit 1
      end

      * STAGES OF THE READ
      * The winning latch node crosses half of VDD between SAE and the rail.
      let latch_at = -1
      if $cycle eq 2
        meas tran latch_at when v(xdut.xsa_lc)=$&half fall=1 td=$&sae_at
      else
        meas tran latch_at when v(xdut.xsa_lt)=$&half fall=1 td=$&sae_at
      end
      if latch_at lt sae_at or latch_at gt rail_at
        echo latch node not found in cycle $cycle
        quit 1
      end
      meas tran bl_sae find v(xdut.bl) at=$&sae_at
      meas tran blb_sae find v(xdut.blb) at=$&sae_at

      let delay = rail_at - wl_at
      if delay gt worst
        let worst = delay
        let latch_worst = latch_at - sae_at
        let drive_worst = rail_at - latch_at
        let split_worst = abs(bl_sae - blb_sae)
      end
      if abs(sae_at - wl_at - 0.6n) gt 20p
        echo SAE is not 0.6 ns after the word line in cycle $cycle
        quit 1
      end
    end
  end

  * Move each SAE edge by its error; the buffer delay is the same on the second pass.
  if $pass eq 1
    let rise2 = 11.8n + 0.6n - lag2
    let top2 = rise2 + 0.1n
    let rise3 = 16.8n + 0.6n - lag3
    let top3 = rise3 + 0.1n
    alter @vsae[pwl] = [ 0 0 $&rise2 0 $&top2 $vfull 13.7n $vfull 13.8n 0 $&rise3 0 $&top3 $vfull 18.7n $vfull 18.8n 0 ]
  end
end

let wl_to_d_ns = worst * 1e9
let sae_to_latch_ns = latch_worst * 1e9
let latch_to_rail_ns = drive_worst * 1e9
let split_mv = split_worst * 1e3
echo wl_to_d_ns = $&wl_to_d_ns
echo sae_to_latch_ns = $&sae_to_latch_ns
echo latch_to_rail_ns = $&latch_to_rail_ns
echo split_mv = $&split_mv
.endc

.end
