* bias laws of M1 at every design current, written by lna.bias; don't edit
* The corner's model lines go below the title. Each copy has its own VDD source.

* beta multiplier with a K:1 NMOS pair and the PMOS diode on the K side
* Its NMOS are long, so that they sit in strong inversion. The start-up pulls vp down while vn is low;
* once the loop runs, Xsense holds kick near ground and only the weak Xload current (0.2 to 0.5 uA) remains.
.subckt multiplier vdd vp source=100u
Xunit vn vn 0 0 sg13_lv_nmos w=1u l=8u
Xk vp vn vs 0 sg13_lv_nmos w=1u l=8u m=4
Xsource vs 0 0 rppd w=1u l={source}
Xdiode vp vp vdd vdd sg13_lv_pmos w=2u l=2u
Xout vn vp vdd vdd sg13_lv_pmos w=2u l=2u
Xload kick 0 vdd vdd sg13_lv_pmos w=0.15u l=20u
Xsense kick vn 0 0 sg13_lv_nmos w=1u l=1u
Xkick vp kick 0 0 sg13_lv_nmos w=0.5u l=1u
.ends multiplier

.subckt plain vdd g bias=100u
Xbias vdd g 0 rppd w=1u l={bias}
Xmirror g g 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
.ends plain

.subckt constant_gm vdd g source=100u
Xcore vdd vp multiplier source={source}
Xcopy g vp vdd vdd sg13_lv_pmos w=2u l=2u m=10
Xmirror g g 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
.ends constant_gm

.subckt blend vdd g bias=100u source=100u
Xcore vdd vp multiplier source={source}
Xcopy g vp vdd vdd sg13_lv_pmos w=2u l=2u m=5
Xbias vdd g 0 rppd w=1u l={bias}
Xmirror g g 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
.ends blend

* one copy a law and design current
Vdd_plain_10 vdd_plain_10 0 {vdd}
Xplain_10 vdd_plain_10 g_plain_10 plain bias=264.425u
Vdd_constant_gm_10 vdd_constant_gm_10 0 {vdd}
Xconstant_gm_10 vdd_constant_gm_10 g_constant_gm_10 constant_gm source=443.740u
Vdd_blend_10 vdd_blend_10 0 {vdd}
Xblend_10 vdd_blend_10 g_blend_10 blend bias=528.850u source=443.740u
Vdd_plain_11 vdd_plain_11 0 {vdd}
Xplain_11 vdd_plain_11 g_plain_11 plain bias=238.050u
Vdd_constant_gm_11 vdd_constant_gm_11 0 {vdd}
Xconstant_gm_11 vdd_constant_gm_11 g_constant_gm_11 constant_gm source=416.500u
Vdd_blend_11 vdd_blend_11 0 {vdd}
Xblend_11 vdd_blend_11 g_blend_11 blend bias=476.100u source=416.500u
Vdd_plain_12 vdd_plain_12 0 {vdd}
Xplain_12 vdd_plain_12 g_plain_12 plain bias=216.200u
Vdd_constant_gm_12 vdd_constant_gm_12 0 {vdd}
Xconstant_gm_12 vdd_constant_gm_12 g_constant_gm_12 constant_gm source=393.275u
Vdd_blend_12 vdd_blend_12 0 {vdd}
Xblend_12 vdd_blend_12 g_blend_12 blend bias=432.400u source=393.275u
Vdd_plain_13 vdd_plain_13 0 {vdd}
Xplain_13 vdd_plain_13 g_plain_13 plain bias=197.820u
Vdd_constant_gm_13 vdd_constant_gm_13 0 {vdd}
Xconstant_gm_13 vdd_constant_gm_13 g_constant_gm_13 constant_gm source=373.210u
Vdd_blend_13 vdd_blend_13 0 {vdd}
Xblend_13 vdd_blend_13 g_blend_13 blend bias=395.640u source=373.210u
Vdd_plain_14 vdd_plain_14 0 {vdd}
Xplain_14 vdd_plain_14 g_plain_14 plain bias=182.150u
Vdd_constant_gm_14 vdd_constant_gm_14 0 {vdd}
Xconstant_gm_14 vdd_constant_gm_14 g_constant_gm_14 constant_gm source=355.660u
Vdd_blend_14 vdd_blend_14 0 {vdd}
Xblend_14 vdd_blend_14 g_blend_14 blend bias=364.300u source=355.660u
Vdd_plain_15 vdd_plain_15 0 {vdd}
Xplain_15 vdd_plain_15 g_plain_15 plain bias=168.635u
Vdd_constant_gm_15 vdd_constant_gm_15 0 {vdd}
Xconstant_gm_15 vdd_constant_gm_15 g_constant_gm_15 constant_gm source=340.165u
Vdd_blend_15 vdd_blend_15 0 {vdd}
Xblend_15 vdd_blend_15 g_blend_15 blend bias=337.270u source=340.165u
Vdd_plain_16 vdd_plain_16 0 {vdd}
Xplain_16 vdd_plain_16 g_plain_16 plain bias=156.870u
Vdd_constant_gm_16 vdd_constant_gm_16 0 {vdd}
Xconstant_gm_16 vdd_constant_gm_16 g_constant_gm_16 constant_gm source=326.360u
Vdd_blend_16 vdd_blend_16 0 {vdd}
Xblend_16 vdd_blend_16 g_blend_16 blend bias=313.740u source=326.360u
Vdd_plain_17 vdd_plain_17 0 {vdd}
Xplain_17 vdd_plain_17 g_plain_17 plain bias=146.535u
Vdd_constant_gm_17 vdd_constant_gm_17 0 {vdd}
Xconstant_gm_17 vdd_constant_gm_17 g_constant_gm_17 constant_gm source=313.975u
Vdd_blend_17 vdd_blend_17 0 {vdd}
Xblend_17 vdd_blend_17 g_blend_17 blend bias=293.070u source=313.975u
Vdd_plain_18 vdd_plain_18 0 {vdd}
Xplain_18 vdd_plain_18 g_plain_18 plain bias=137.390u
Vdd_constant_gm_18 vdd_constant_gm_18 0 {vdd}
Xconstant_gm_18 vdd_constant_gm_18 g_constant_gm_18 constant_gm source=302.785u
Vdd_blend_18 vdd_blend_18 0 {vdd}
Xblend_18 vdd_blend_18 g_blend_18 blend bias=274.780u source=302.785u
Vdd_plain_19 vdd_plain_19 0 {vdd}
Xplain_19 vdd_plain_19 g_plain_19 plain bias=129.245u
Vdd_constant_gm_19 vdd_constant_gm_19 0 {vdd}
Xconstant_gm_19 vdd_constant_gm_19 g_constant_gm_19 constant_gm source=292.620u
Vdd_blend_19 vdd_blend_19 0 {vdd}
Xblend_19 vdd_blend_19 g_blend_19 blend bias=258.490u source=292.620u
Vdd_plain_20 vdd_plain_20 0 {vdd}
Xplain_20 vdd_plain_20 g_plain_20 plain bias=121.940u
Vdd_constant_gm_20 vdd_constant_gm_20 0 {vdd}
Xconstant_gm_20 vdd_constant_gm_20 g_constant_gm_20 constant_gm source=283.335u
Vdd_blend_20 vdd_blend_20 0 {vdd}
Xblend_20 vdd_blend_20 g_blend_20 blend bias=243.880u source=283.335u
Vdd_plain_21 vdd_plain_21 0 {vdd}
Xplain_21 vdd_plain_21 g_plain_21 plain bias=115.360u
Vdd_constant_gm_21 vdd_constant_gm_21 0 {vdd}
Xconstant_gm_21 vdd_constant_gm_21 g_constant_gm_21 constant_gm source=274.810u
Vdd_blend_21 vdd_blend_21 0 {vdd}
Xblend_21 vdd_blend_21 g_blend_21 blend bias=230.720u source=274.810u
Vdd_plain_22 vdd_plain_22 0 {vdd}
Xplain_22 vdd_plain_22 g_plain_22 plain bias=109.400u
Vdd_constant_gm_22 vdd_constant_gm_22 0 {vdd}
Xconstant_gm_22 vdd_constant_gm_22 g_constant_gm_22 constant_gm source=266.960u
Vdd_blend_22 vdd_blend_22 0 {vdd}
Xblend_22 vdd_blend_22 g_blend_22 blend bias=218.800u source=266.960u

.control
set num_threads=1
op
let branch = -i(vdd_plain_10)
echo "plain_10.gate_voltage = $&v(g_plain_10)"
echo "plain_10.branch_current = $&branch"
echo "plain_10.mirror_current = $&@n.xplain_10.xmirror.nsg13_lv_nmos[ids]"
echo "plain_10.reference_current = $&@n.xplain_10.xmirror.nsg13_lv_nmos[ids]"
echo "plain_10.reference_gm = $&@n.xplain_10.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_10)
echo "constant_gm_10.gate_voltage = $&v(g_constant_gm_10)"
echo "constant_gm_10.branch_current = $&branch"
echo "constant_gm_10.mirror_current = $&@n.xconstant_gm_10.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_10.reference_current = $&@n.xconstant_gm_10.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_10.reference_gm = $&@n.xconstant_gm_10.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_10)
echo "blend_10.gate_voltage = $&v(g_blend_10)"
echo "blend_10.branch_current = $&branch"
echo "blend_10.mirror_current = $&@n.xblend_10.xmirror.nsg13_lv_nmos[ids]"
echo "blend_10.reference_current = $&@n.xblend_10.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_10.reference_gm = $&@n.xblend_10.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_11)
echo "plain_11.gate_voltage = $&v(g_plain_11)"
echo "plain_11.branch_current = $&branch"
echo "plain_11.mirror_current = $&@n.xplain_11.xmirror.nsg13_lv_nmos[ids]"
echo "plain_11.reference_current = $&@n.xplain_11.xmirror.nsg13_lv_nmos[ids]"
echo "plain_11.reference_gm = $&@n.xplain_11.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_11)
echo "constant_gm_11.gate_voltage = $&v(g_constant_gm_11)"
echo "constant_gm_11.branch_current = $&branch"
echo "constant_gm_11.mirror_current = $&@n.xconstant_gm_11.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_11.reference_current = $&@n.xconstant_gm_11.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_11.reference_gm = $&@n.xconstant_gm_11.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_11)
echo "blend_11.gate_voltage = $&v(g_blend_11)"
echo "blend_11.branch_current = $&branch"
echo "blend_11.mirror_current = $&@n.xblend_11.xmirror.nsg13_lv_nmos[ids]"
echo "blend_11.reference_current = $&@n.xblend_11.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_11.reference_gm = $&@n.xblend_11.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_12)
echo "plain_12.gate_voltage = $&v(g_plain_12)"
echo "plain_12.branch_current = $&branch"
echo "plain_12.mirror_current = $&@n.xplain_12.xmirror.nsg13_lv_nmos[ids]"
echo "plain_12.reference_current = $&@n.xplain_12.xmirror.nsg13_lv_nmos[ids]"
echo "plain_12.reference_gm = $&@n.xplain_12.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_12)
echo "constant_gm_12.gate_voltage = $&v(g_constant_gm_12)"
echo "constant_gm_12.branch_current = $&branch"
echo "constant_gm_12.mirror_current = $&@n.xconstant_gm_12.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_12.reference_current = $&@n.xconstant_gm_12.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_12.reference_gm = $&@n.xconstant_gm_12.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_12)
echo "blend_12.gate_voltage = $&v(g_blend_12)"
echo "blend_12.branch_current = $&branch"
echo "blend_12.mirror_current = $&@n.xblend_12.xmirror.nsg13_lv_nmos[ids]"
echo "blend_12.reference_current = $&@n.xblend_12.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_12.reference_gm = $&@n.xblend_12.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_13)
echo "plain_13.gate_voltage = $&v(g_plain_13)"
echo "plain_13.branch_current = $&branch"
echo "plain_13.mirror_current = $&@n.xplain_13.xmirror.nsg13_lv_nmos[ids]"
echo "plain_13.reference_current = $&@n.xplain_13.xmirror.nsg13_lv_nmos[ids]"
echo "plain_13.reference_gm = $&@n.xplain_13.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_13)
echo "constant_gm_13.gate_voltage = $&v(g_constant_gm_13)"
echo "constant_gm_13.branch_current = $&branch"
echo "constant_gm_13.mirror_current = $&@n.xconstant_gm_13.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_13.reference_current = $&@n.xconstant_gm_13.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_13.reference_gm = $&@n.xconstant_gm_13.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_13)
echo "blend_13.gate_voltage = $&v(g_blend_13)"
echo "blend_13.branch_current = $&branch"
echo "blend_13.mirror_current = $&@n.xblend_13.xmirror.nsg13_lv_nmos[ids]"
echo "blend_13.reference_current = $&@n.xblend_13.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_13.reference_gm = $&@n.xblend_13.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_14)
echo "plain_14.gate_voltage = $&v(g_plain_14)"
echo "plain_14.branch_current = $&branch"
echo "plain_14.mirror_current = $&@n.xplain_14.xmirror.nsg13_lv_nmos[ids]"
echo "plain_14.reference_current = $&@n.xplain_14.xmirror.nsg13_lv_nmos[ids]"
echo "plain_14.reference_gm = $&@n.xplain_14.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_14)
echo "constant_gm_14.gate_voltage = $&v(g_constant_gm_14)"
echo "constant_gm_14.branch_current = $&branch"
echo "constant_gm_14.mirror_current = $&@n.xconstant_gm_14.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_14.reference_current = $&@n.xconstant_gm_14.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_14.reference_gm = $&@n.xconstant_gm_14.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_14)
echo "blend_14.gate_voltage = $&v(g_blend_14)"
echo "blend_14.branch_current = $&branch"
echo "blend_14.mirror_current = $&@n.xblend_14.xmirror.nsg13_lv_nmos[ids]"
echo "blend_14.reference_current = $&@n.xblend_14.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_14.reference_gm = $&@n.xblend_14.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_15)
echo "plain_15.gate_voltage = $&v(g_plain_15)"
echo "plain_15.branch_current = $&branch"
echo "plain_15.mirror_current = $&@n.xplain_15.xmirror.nsg13_lv_nmos[ids]"
echo "plain_15.reference_current = $&@n.xplain_15.xmirror.nsg13_lv_nmos[ids]"
echo "plain_15.reference_gm = $&@n.xplain_15.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_15)
echo "constant_gm_15.gate_voltage = $&v(g_constant_gm_15)"
echo "constant_gm_15.branch_current = $&branch"
echo "constant_gm_15.mirror_current = $&@n.xconstant_gm_15.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_15.reference_current = $&@n.xconstant_gm_15.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_15.reference_gm = $&@n.xconstant_gm_15.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_15)
echo "blend_15.gate_voltage = $&v(g_blend_15)"
echo "blend_15.branch_current = $&branch"
echo "blend_15.mirror_current = $&@n.xblend_15.xmirror.nsg13_lv_nmos[ids]"
echo "blend_15.reference_current = $&@n.xblend_15.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_15.reference_gm = $&@n.xblend_15.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_16)
echo "plain_16.gate_voltage = $&v(g_plain_16)"
echo "plain_16.branch_current = $&branch"
echo "plain_16.mirror_current = $&@n.xplain_16.xmirror.nsg13_lv_nmos[ids]"
echo "plain_16.reference_current = $&@n.xplain_16.xmirror.nsg13_lv_nmos[ids]"
echo "plain_16.reference_gm = $&@n.xplain_16.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_16)
echo "constant_gm_16.gate_voltage = $&v(g_constant_gm_16)"
echo "constant_gm_16.branch_current = $&branch"
echo "constant_gm_16.mirror_current = $&@n.xconstant_gm_16.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_16.reference_current = $&@n.xconstant_gm_16.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_16.reference_gm = $&@n.xconstant_gm_16.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_16)
echo "blend_16.gate_voltage = $&v(g_blend_16)"
echo "blend_16.branch_current = $&branch"
echo "blend_16.mirror_current = $&@n.xblend_16.xmirror.nsg13_lv_nmos[ids]"
echo "blend_16.reference_current = $&@n.xblend_16.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_16.reference_gm = $&@n.xblend_16.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_17)
echo "plain_17.gate_voltage = $&v(g_plain_17)"
echo "plain_17.branch_current = $&branch"
echo "plain_17.mirror_current = $&@n.xplain_17.xmirror.nsg13_lv_nmos[ids]"
echo "plain_17.reference_current = $&@n.xplain_17.xmirror.nsg13_lv_nmos[ids]"
echo "plain_17.reference_gm = $&@n.xplain_17.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_17)
echo "constant_gm_17.gate_voltage = $&v(g_constant_gm_17)"
echo "constant_gm_17.branch_current = $&branch"
echo "constant_gm_17.mirror_current = $&@n.xconstant_gm_17.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_17.reference_current = $&@n.xconstant_gm_17.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_17.reference_gm = $&@n.xconstant_gm_17.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_17)
echo "blend_17.gate_voltage = $&v(g_blend_17)"
echo "blend_17.branch_current = $&branch"
echo "blend_17.mirror_current = $&@n.xblend_17.xmirror.nsg13_lv_nmos[ids]"
echo "blend_17.reference_current = $&@n.xblend_17.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_17.reference_gm = $&@n.xblend_17.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_18)
echo "plain_18.gate_voltage = $&v(g_plain_18)"
echo "plain_18.branch_current = $&branch"
echo "plain_18.mirror_current = $&@n.xplain_18.xmirror.nsg13_lv_nmos[ids]"
echo "plain_18.reference_current = $&@n.xplain_18.xmirror.nsg13_lv_nmos[ids]"
echo "plain_18.reference_gm = $&@n.xplain_18.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_18)
echo "constant_gm_18.gate_voltage = $&v(g_constant_gm_18)"
echo "constant_gm_18.branch_current = $&branch"
echo "constant_gm_18.mirror_current = $&@n.xconstant_gm_18.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_18.reference_current = $&@n.xconstant_gm_18.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_18.reference_gm = $&@n.xconstant_gm_18.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_18)
echo "blend_18.gate_voltage = $&v(g_blend_18)"
echo "blend_18.branch_current = $&branch"
echo "blend_18.mirror_current = $&@n.xblend_18.xmirror.nsg13_lv_nmos[ids]"
echo "blend_18.reference_current = $&@n.xblend_18.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_18.reference_gm = $&@n.xblend_18.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_19)
echo "plain_19.gate_voltage = $&v(g_plain_19)"
echo "plain_19.branch_current = $&branch"
echo "plain_19.mirror_current = $&@n.xplain_19.xmirror.nsg13_lv_nmos[ids]"
echo "plain_19.reference_current = $&@n.xplain_19.xmirror.nsg13_lv_nmos[ids]"
echo "plain_19.reference_gm = $&@n.xplain_19.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_19)
echo "constant_gm_19.gate_voltage = $&v(g_constant_gm_19)"
echo "constant_gm_19.branch_current = $&branch"
echo "constant_gm_19.mirror_current = $&@n.xconstant_gm_19.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_19.reference_current = $&@n.xconstant_gm_19.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_19.reference_gm = $&@n.xconstant_gm_19.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_19)
echo "blend_19.gate_voltage = $&v(g_blend_19)"
echo "blend_19.branch_current = $&branch"
echo "blend_19.mirror_current = $&@n.xblend_19.xmirror.nsg13_lv_nmos[ids]"
echo "blend_19.reference_current = $&@n.xblend_19.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_19.reference_gm = $&@n.xblend_19.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_20)
echo "plain_20.gate_voltage = $&v(g_plain_20)"
echo "plain_20.branch_current = $&branch"
echo "plain_20.mirror_current = $&@n.xplain_20.xmirror.nsg13_lv_nmos[ids]"
echo "plain_20.reference_current = $&@n.xplain_20.xmirror.nsg13_lv_nmos[ids]"
echo "plain_20.reference_gm = $&@n.xplain_20.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_20)
echo "constant_gm_20.gate_voltage = $&v(g_constant_gm_20)"
echo "constant_gm_20.branch_current = $&branch"
echo "constant_gm_20.mirror_current = $&@n.xconstant_gm_20.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_20.reference_current = $&@n.xconstant_gm_20.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_20.reference_gm = $&@n.xconstant_gm_20.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_20)
echo "blend_20.gate_voltage = $&v(g_blend_20)"
echo "blend_20.branch_current = $&branch"
echo "blend_20.mirror_current = $&@n.xblend_20.xmirror.nsg13_lv_nmos[ids]"
echo "blend_20.reference_current = $&@n.xblend_20.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_20.reference_gm = $&@n.xblend_20.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_21)
echo "plain_21.gate_voltage = $&v(g_plain_21)"
echo "plain_21.branch_current = $&branch"
echo "plain_21.mirror_current = $&@n.xplain_21.xmirror.nsg13_lv_nmos[ids]"
echo "plain_21.reference_current = $&@n.xplain_21.xmirror.nsg13_lv_nmos[ids]"
echo "plain_21.reference_gm = $&@n.xplain_21.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_21)
echo "constant_gm_21.gate_voltage = $&v(g_constant_gm_21)"
echo "constant_gm_21.branch_current = $&branch"
echo "constant_gm_21.mirror_current = $&@n.xconstant_gm_21.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_21.reference_current = $&@n.xconstant_gm_21.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_21.reference_gm = $&@n.xconstant_gm_21.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_21)
echo "blend_21.gate_voltage = $&v(g_blend_21)"
echo "blend_21.branch_current = $&branch"
echo "blend_21.mirror_current = $&@n.xblend_21.xmirror.nsg13_lv_nmos[ids]"
echo "blend_21.reference_current = $&@n.xblend_21.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_21.reference_gm = $&@n.xblend_21.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_plain_22)
echo "plain_22.gate_voltage = $&v(g_plain_22)"
echo "plain_22.branch_current = $&branch"
echo "plain_22.mirror_current = $&@n.xplain_22.xmirror.nsg13_lv_nmos[ids]"
echo "plain_22.reference_current = $&@n.xplain_22.xmirror.nsg13_lv_nmos[ids]"
echo "plain_22.reference_gm = $&@n.xplain_22.xmirror.nsg13_lv_nmos[gm]"
let branch = -i(vdd_constant_gm_22)
echo "constant_gm_22.gate_voltage = $&v(g_constant_gm_22)"
echo "constant_gm_22.branch_current = $&branch"
echo "constant_gm_22.mirror_current = $&@n.xconstant_gm_22.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_22.reference_current = $&@n.xconstant_gm_22.xcore.xunit.nsg13_lv_nmos[ids]"
echo "constant_gm_22.reference_gm = $&@n.xconstant_gm_22.xcore.xunit.nsg13_lv_nmos[gm]"
let branch = -i(vdd_blend_22)
echo "blend_22.gate_voltage = $&v(g_blend_22)"
echo "blend_22.branch_current = $&branch"
echo "blend_22.mirror_current = $&@n.xblend_22.xmirror.nsg13_lv_nmos[ids]"
echo "blend_22.reference_current = $&@n.xblend_22.xcore.xunit.nsg13_lv_nmos[ids]"
echo "blend_22.reference_gm = $&@n.xblend_22.xcore.xunit.nsg13_lv_nmos[gm]"
.endc
.end
