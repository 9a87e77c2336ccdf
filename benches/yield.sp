rf16x16 read yield: bit-line split at sense enable less the sense amplifier's offset

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include ../cells/rf_half.spice
.include ../cells/rf_cell.spice
.include ../cells/rf_pre.spice
.include ../cells/rf_sa.spice
.include ../cells/rf_xor.spice

* SUPPLIES
VDD vdd 0 {vdd}
VBENCH vbench 0 {vdd}

* TIMING
* The slice is driven at the macro's nominal timing so that only the cell and the latch carry
* mismatch. The delays from the end of precharge to the word line and from the word line to SAE are
* the access bench's pch_wl_ns and wl_sae_ns at ss, 0.9 V, slow timing, -40 and 105 C. They must be
* taken again when rf_timing, rf_sedly or rf_dec change. Precharge ends at 0.5 ns.
VTSEL tsel_probe 0 {tsel}
RTSEL tsel_probe 0 1meg
BTEMP temper_probe 0 V=temper
RTEMP temper_probe 0 1meg

VPCH pch_src 0 PWL(0 0 0.5n 0 0.6n {vdd})
XBPCH pch_b pch_src vbench 0 sg13g2_buf_8
XCPCH pch_b 0 cparasitic c=42.4f

VWL0 wl0_src 0 PWL(0 {vdd} 1n {vdd})
XBWL0 wl0 wl0_src vbench 0 sg13g2_inv_4
XCWL0 wl0 0 cparasitic c=22.4f
VWL1 wl1_src 0 PWL(0 {vdd} 1n {vdd})
XBWL1 wl1 wl1_src vbench 0 sg13g2_inv_4
XCWL1 wl1 0 cparasitic c=22.4f

VSEN sae_src 0 PWL(0 0 1n 0)
XBSAE sae_drv sae_src vbench 0 sg13g2_buf_8
XCSAE sae_drv 0 cparasitic c=69.1f

* COLUMN SLICE
* Word 0 holds 0 and word 1 holds 1. The fourteen idle cells and the write driver load each bit line
* by 5.1 fF, measured at ss, 0.9 V. Their leakage (0.65 nA at 105 C) moves the split by under 1 mV
* and is left out.
XCELL0 bl blb wl0 vdd 0 rf_cell
XCELL1 bl blb wl1 vdd 0 rf_cell
XCBL bl 0 cparasitic c=12.1f
XCBLB blb 0 cparasitic c=12.1f
XPRE bl blb pch_b vdd rf_pre
XSA sa_bl sa_blb sae_drv d1 d0 vdd 0 rf_sa
XXOR d1 d0 0 vdd s_b r_b vdd 0 rf_xor

* MEASUREMENT SOURCES
* Both are 0 V through the reads. The offset search then lowers one input of the same latch with the
* word lines off, so the offset belongs to the latch whose split was measured.
VOS0 sa_bl bl 0
VOS1 sa_blb blb 0

.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(bl)={vdd} v(blb)={vdd}

.control
save v(vdd) v(tsel_probe) v(temper_probe) v(sae_drv) v(bl) v(blb) v(xsa.lt) v(xsa.lc)
tran 1p 1p uic
if v(tsel_probe)[0] ne 0
  echo the timing is tabulated for slow timing only
  quit 1
end
let vfull = v(vdd)[0]
let hot = v(temper_probe)[0] gt 32.5
set vfull = "$&vfull"
let twl = 0.5n + 1.386n
let tws = 3.015n
if hot
  let twl = 0.5n + 1.198n
  let tws = 3.803n
end
let twl2 = twl + 0.1n
let tsae = twl + tws
let tsae2 = tsae + 0.1n
alter @vsen[pwl] = [ 0 0 $&tsae 0 $&tsae2 $&vfull ]
let tstop = tsae + 0.3n
set tstop = "$&tstop"
set twl = "$&twl"
set twl2 = "$&twl2"

* SPLIT AT SENSE ENABLE
foreach dir 0 1
  if $dir eq 0
    alter @vwl0[pwl] = [ 0 $vfull $twl $vfull $twl2 0 ]
    alter @vwl1[pwl] = [ 0 $vfull 1n $vfull ]
  else
    alter @vwl0[pwl] = [ 0 $vfull 1n $vfull ]
    alter @vwl1[pwl] = [ 0 $vfull $twl $vfull $twl2 0 ]
  end
  tran 100p $tstop uic
  let half = $vfull / 2
  let t50 = -1
  meas tran t50 when v(sae_drv)=$&half rise=1
  if t50 lt 0
    echo sense enable missing
    quit 1
  end
  let bl_at = -1
  let blb_at = -1
  meas tran bl_at find v(bl) at=$&t50
  meas tran blb_at find v(blb) at=$&t50
  if bl_at lt 0 or blb_at lt 0
    echo bit lines not found at sense enable
    quit 1
  end
  let split = blb_at - bl_at
  if $dir eq 1
    let split = -split
  end
  set split$dir = "$&split"
end

* OFFSET SEARCH
* The latch is fired with the word lines off and BL lowered by x (BLB by -x when x is negative). The
* latch difference lt - lc 1.6 ns after SAE grows with x, and its zero is the offset in the direction
* of read 0. Regula falsi with the Illinois step, from a bracket of -300 to 300 mV and at most sixteen
* trials in all, stopping when a step moves x by under 0.2 mV.
alter @vwl0[pwl] = [ 0 $vfull 1n $vfull ]
alter @vwl1[pwl] = [ 0 $vfull 1n $vfull ]
alter @vsen[pwl] = [ 0 0 0.5n 0 0.6n $vfull ]
set trials = 0
set found = 0
foreach slot 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $found eq 0
    if $trials eq 0
      set x = -0.3
    end
    if $trials eq 1
      set x = 0.3
    end
    if $trials ge 2
      let x = $xlo - $mlo * ($xhi - $xlo) / ($mhi - $mlo)
      set x = "$&x"
    end
    let vbl = 0
    let vblb = 0
    if $x gt 0
      let vbl = -$x
    else
      let vblb = $x
    end
    alter vos0 dc = $&vbl
    alter vos1 dc = $&vblb
    tran 50p 2.2n uic
    let last = length(v(xsa.lt)) - 1
    let m = v(xsa.lt)[last] - v(xsa.lc)[last]
    set m = "$&m"
    if $trials eq 0
      set xlo = $x
      set mlo = $m
      set side = 0
    end
    if $trials eq 1
      set xhi = $x
      set mhi = $m
      if $mlo ge 0 or $mhi le 0
        echo offset outside the search interval
        quit 1
      end
    end
    if $trials ge 2
      let step = abs($x - $xprev)
      if step lt 0.2m
        set found = 1
      end
      if $m lt 0
        set xlo = $x
        set mlo = $m
        if $side eq -1
          let mhi = $mhi / 2
          set mhi = "$&mhi"
        end
        set side = -1
      else
        set xhi = $x
        set mhi = $m
        if $side eq 1
          let mlo = $mlo / 2
          set mlo = "$&mlo"
        end
        set side = 1
      end
    end
    set xprev = $x
    let trials = $trials + 1
    set trials = "$&trials"
  end
end
if $found eq 0
  echo offset search did not settle in sixteen trials
  quit 1
end
set offset = $x

* MARGIN
* Read 1 needs BLB below BL by minus the offset of read 0.
let margin0 = $split0 - $offset
let margin1 = $split1 + $offset
let split_mv = 1000 * $split0
let offset_mv = 1000 * $offset
let margin_mv = 1000 * margin0
if margin1 lt margin0
  let split_mv = 1000 * $split1
  let offset_mv = -1000 * $offset
  let margin_mv = 1000 * margin1
end
echo split_mv = $&split_mv
echo offset_mv = $&offset_mv
echo margin_mv = $&margin_mv
.endc

.end
