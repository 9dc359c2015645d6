dose: thresholds of one thick-oxide NMOS and PMOS with the corner's dose shift and without it
* Both devices sit at |Vgs| = |Vds| = 1 V, the sizes of the kit note on the flat-band factors.
vgn gn 0 1
xmn gn gn 0 0 sg13_hv_nmos w=20u l=2u ng=1 m=1
vgp gp 0 -1
xmp gp gp 0 0 sg13_hv_pmos w=20u l=4u ng=1 m=1

.control
op
let vtn = @n.xmn.nsg13_hv_nmos[vth]
let vtp = @n.xmp.nsg13_hv_pmos[vth]
set vtn_dose = $&vtn
set vtp_dose = $&vtp

* The corner's factors are set after the kit's library call. Putting them back to the kit's 1.0
* gives the same corner without the dose. reset drops every vector, so the first values are kept
* as variables.
alterparam sg13g2_hv_nmos_vfbo = 1.0
alterparam sg13g2_hv_pmos_vfbo = 1.0
reset
op
let nmos_bare = @n.xmn.nsg13_hv_nmos[vth]
let pmos_bare = @n.xmp.nsg13_hv_pmos[vth]
let nmos_dose = $vtn_dose
let pmos_dose = $vtp_dose

let nmos_shift = nmos_dose - nmos_bare
let pmos_shift = abs(pmos_dose) - abs(pmos_bare)
echo "vtn_dose_v = $&nmos_dose"
echo "vtn_bare_v = $&nmos_bare"
echo "vtp_dose_v = $&pmos_dose"
echo "vtp_bare_v = $&pmos_bare"
echo "nmos_shift_v = $&nmos_shift"
echo "pmos_shift_v = $&pmos_shift"
.endc
.end
