ladder under a linear gradient of sheet resistance along the strip

.param gradient=0.01 unit_l=7.54
.param refp_level=1.0 refn_level=0.8

vrefp refp 0 {refp_level}
vrefn refn 0 {refn_level}

* segment k sits k pitches along the strip, so its units change by gradient * (k - 8.5) / 16
.subckt graded_segment a b vss shift=0
xr1 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
xr2 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
xr3 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
xr4 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
xr5 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
xr6 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
xr7 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
xr8 a b vss sky130_fd_pr__res_high_po_5p73 l={unit_l * (1 + shift)}
.ends graded_segment

xs1 refn tap1 0 graded_segment shift={gradient * (1 - 8.5) / 16}
xs2 tap1 tap2 0 graded_segment shift={gradient * (2 - 8.5) / 16}
xs3 tap2 tap3 0 graded_segment shift={gradient * (3 - 8.5) / 16}
xs4 tap3 tap4 0 graded_segment shift={gradient * (4 - 8.5) / 16}
xs5 tap4 tap5 0 graded_segment shift={gradient * (5 - 8.5) / 16}
xs6 tap5 tap6 0 graded_segment shift={gradient * (6 - 8.5) / 16}
xs7 tap6 tap7 0 graded_segment shift={gradient * (7 - 8.5) / 16}
xs8 tap7 tap8 0 graded_segment shift={gradient * (8 - 8.5) / 16}
xs9 tap8 tap9 0 graded_segment shift={gradient * (9 - 8.5) / 16}
xs10 tap9 tap10 0 graded_segment shift={gradient * (10 - 8.5) / 16}
xs11 tap10 tap11 0 graded_segment shift={gradient * (11 - 8.5) / 16}
xs12 tap11 tap12 0 graded_segment shift={gradient * (12 - 8.5) / 16}
xs13 tap12 tap13 0 graded_segment shift={gradient * (13 - 8.5) / 16}
xs14 tap13 tap14 0 graded_segment shift={gradient * (14 - 8.5) / 16}
xs15 tap14 tap15 0 graded_segment shift={gradient * (15 - 8.5) / 16}
xs16 tap15 refp 0 graded_segment shift={gradient * (16 - 8.5) / 16}

.csparam refp_c = {refp_level}
.csparam refn_c = {refn_level}

.control
op
let lsb = (refp_c - refn_c) / 16
let below = refn_c
let worst_dnl = 0
let worst_inl = 0
let k = 1
while k le 16
  if k le 15
    let here = v(tap{$&k})
  else
    let here = refp_c
  end
  let dnl = (here - below) / lsb - 1
  echo "segment $&k dnl $&dnl lsb"
  if abs(dnl) gt worst_dnl
    let worst_dnl = abs(dnl)
  end
  if k le 15
    let inl = (here - refn_c) / lsb - k
    if abs(inl) gt worst_inl
      let worst_inl = abs(inl)
    end
  end
  let below = here
  let k = k + 1
end
echo "gradient_dnl_lsb = $&worst_dnl"
echo "gradient_inl_lsb = $&worst_inl"
.endc
.end
