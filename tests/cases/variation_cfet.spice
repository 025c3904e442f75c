* variation.test fixture: two made-up families in the layout of the kit's
* continuous models: the threshold shift on the device line (delvto), the
* mismatch term in a subckt parameter (fixt_cfet) or in delvto itself
* (fixt_cpfet), parameters that use w before the instance sets it (nrd),
* mult on the .subckt line, and toxe in the card.
.subckt fixt_cfet d g s b mult=1
+
.param l = 1 w = 1 nrd = {0.14/w}
+ swx_vth = {fx_vth0+fx_mm_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+fx_vth0_mc}
mfixt_cfet d g s b fixt_cfet_model l = {l} w = {w} nrd = {nrd}
+ delvto = {swx_vth*(0.008*8/l+0.992)}
.model fixt_cfet_model.0 nmos
+ lmin = 0.15e-6 lmax = 1.0e-6 wmin = 0.2e-6 wmax = 2.0e-6
+ level = 54 toxe = 4.1e-9 vth0 = 0.5
+ lint = {1e-8-fx_polycd}
.ends fixt_cfet

.subckt fixt_cpfet d g s b mult=1
.param l = 1 w = 1 nrd = {0.14/w}
mfixt_cpfet d g s b fixt_cpfet_model l = {l} w = {w} nrd = {nrd}
+ delvto = {(fx_pvth0+fx_pvth0_mc)*(0.02*8/l+0.98)+fx_mm_pvth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model fixt_cpfet_model.0 pmos
+ lmin = 0.15e-6 lmax = 1.0e-6 wmin = 0.2e-6 wmax = 2.0e-6
+ level = 54 toxe = 4.2e-9 vth0 = -0.5
+ lint = {1e-8-fx_polycd}
.ends fixt_cpfet
