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

* replica of M1 under M2: the reference current goes into the cascode's drain d
* The mirror's gate sits one shift drop (sink current times the shift resistor, 0.2 to 0.35 V) below d,
* so that x follows M1's inner node. The sink is part of the reference current. At ff_hot the shift is
* smallest and the cascode runs in triode (vds about 0.1 V against vdss 0.2 V), which the table carries.
.subckt replica vdd d g shift=100u
Xcascode d vdd x 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Xmirror x g 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Xshift d g 0 rppd w=1u l={shift}
Xsink g g 0 0 sg13_lv_nmos w=0.15u l=3u
.ends replica

* PMOS diode into an rppd resistor, copied 4:1 into d
.subckt resistor vdd d bias=100u
Xbias pd 0 0 rppd w=1u l={bias}
Xdiode pd pd vdd vdd sg13_lv_pmos w=2u l=2u
Xcopy d pd vdd vdd sg13_lv_pmos w=2u l=2u m=4
.ends resistor

.subckt plain vdd g bias=100u shift=100u
Xreference vdd d resistor bias={bias}
Xreplica vdd d g replica shift={shift}
.ends plain

.subckt constant_gm vdd g source=100u shift=100u
Xcore vdd vp multiplier source={source}
Xcopy d vp vdd vdd sg13_lv_pmos w=2u l=2u m=10
Xreplica vdd d g replica shift={shift}
.ends constant_gm

.subckt blend vdd g bias=100u source=100u shift=100u
Xcore vdd vp multiplier source={source}
Xcopy d vp vdd vdd sg13_lv_pmos w=2u l=2u m=5
Xreference vdd d resistor bias={bias}
Xreplica vdd d g replica shift={shift}
.ends blend

* one copy a law and design current
Vdd_plain_10 vdd_plain_10 0 {vdd}
Xplain_10 vdd_plain_10 g_plain_10 plain bias=871.540u shift=1000.000u
Vdd_constant_gm_10 vdd_constant_gm_10 0 {vdd}
Xconstant_gm_10 vdd_constant_gm_10 g_constant_gm_10 constant_gm source=418.520u shift=1000.000u
Vdd_blend_10 vdd_blend_10 0 {vdd}
Xblend_10 vdd_blend_10 g_blend_10 blend bias=1977.035u source=418.520u shift=1000.000u
Vdd_plain_11 vdd_plain_11 0 {vdd}
Xplain_11 vdd_plain_11 g_plain_11 plain bias=777.695u shift=1000.000u
Vdd_constant_gm_11 vdd_constant_gm_11 0 {vdd}
Xconstant_gm_11 vdd_constant_gm_11 g_constant_gm_11 constant_gm source=393.810u shift=1000.000u
Vdd_blend_11 vdd_blend_11 0 {vdd}
Xblend_11 vdd_blend_11 g_blend_11 blend bias=1777.175u source=393.810u shift=1000.000u
Vdd_plain_12 vdd_plain_12 0 {vdd}
Xplain_12 vdd_plain_12 g_plain_12 plain bias=699.745u shift=1000.000u
Vdd_constant_gm_12 vdd_constant_gm_12 0 {vdd}
Xconstant_gm_12 vdd_constant_gm_12 g_constant_gm_12 constant_gm source=372.630u shift=1000.000u
Vdd_blend_12 vdd_blend_12 0 {vdd}
Xblend_12 vdd_blend_12 g_blend_12 blend bias=1610.910u source=372.630u shift=1000.000u
Vdd_plain_13 vdd_plain_13 0 {vdd}
Xplain_13 vdd_plain_13 g_plain_13 plain bias=633.995u shift=1000.000u
Vdd_constant_gm_13 vdd_constant_gm_13 0 {vdd}
Xconstant_gm_13 vdd_constant_gm_13 g_constant_gm_13 constant_gm source=354.240u shift=1000.000u
Vdd_blend_13 vdd_blend_13 0 {vdd}
Xblend_13 vdd_blend_13 g_blend_13 blend bias=1470.480u source=354.240u shift=1000.000u
Vdd_plain_14 vdd_plain_14 0 {vdd}
Xplain_14 vdd_plain_14 g_plain_14 plain bias=577.790u shift=1000.000u
Vdd_constant_gm_14 vdd_constant_gm_14 0 {vdd}
Xconstant_gm_14 vdd_constant_gm_14 g_constant_gm_14 constant_gm source=338.085u shift=1000.000u
Vdd_blend_14 vdd_blend_14 0 {vdd}
Xblend_14 vdd_blend_14 g_blend_14 blend bias=1350.355u source=338.085u shift=1000.000u
Vdd_plain_15 vdd_plain_15 0 {vdd}
Xplain_15 vdd_plain_15 g_plain_15 plain bias=529.180u shift=1000.000u
Vdd_constant_gm_15 vdd_constant_gm_15 0 {vdd}
Xconstant_gm_15 vdd_constant_gm_15 g_constant_gm_15 constant_gm source=323.760u shift=1000.000u
Vdd_blend_15 vdd_blend_15 0 {vdd}
Xblend_15 vdd_blend_15 g_blend_15 blend bias=1246.480u source=323.760u shift=1000.000u

.control
set num_threads=1
op
let branch = -i(vdd_plain_10)
let reference = abs(@n.xplain_10.xreference.xdiode.nsg13_lv_pmos[ids])
echo "plain_10.gate_voltage = $&v(g_plain_10)"
echo "plain_10.branch_current = $&branch"
echo "plain_10.mirror_current = $&@n.xplain_10.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "plain_10.reference_current = $&reference"
echo "plain_10.reference_gm = $&@n.xplain_10.xreference.xdiode.nsg13_lv_pmos[gm]"
echo "plain_10.sink_current = $&@n.xplain_10.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "plain_10.drain_voltage = $&v(xplain_10.d)"
echo "plain_10.inner_voltage = $&v(xplain_10.xreplica.x)"
echo "plain_10.diode_voltage = $&v(xplain_10.xreference.pd)"
let branch = -i(vdd_constant_gm_10)
let reference = abs(@n.xconstant_gm_10.xcore.xunit.nsg13_lv_nmos[ids])
echo "constant_gm_10.gate_voltage = $&v(g_constant_gm_10)"
echo "constant_gm_10.branch_current = $&branch"
echo "constant_gm_10.mirror_current = $&@n.xconstant_gm_10.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_10.reference_current = $&reference"
echo "constant_gm_10.reference_gm = $&@n.xconstant_gm_10.xcore.xunit.nsg13_lv_nmos[gm]"
echo "constant_gm_10.sink_current = $&@n.xconstant_gm_10.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "constant_gm_10.drain_voltage = $&v(xconstant_gm_10.d)"
echo "constant_gm_10.inner_voltage = $&v(xconstant_gm_10.xreplica.x)"
echo "constant_gm_10.diode_voltage = $&v(xconstant_gm_10.vp)"
let branch = -i(vdd_blend_10)
let reference = abs(@n.xblend_10.xcore.xunit.nsg13_lv_nmos[ids])
echo "blend_10.gate_voltage = $&v(g_blend_10)"
echo "blend_10.branch_current = $&branch"
echo "blend_10.mirror_current = $&@n.xblend_10.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "blend_10.reference_current = $&reference"
echo "blend_10.reference_gm = $&@n.xblend_10.xcore.xunit.nsg13_lv_nmos[gm]"
echo "blend_10.sink_current = $&@n.xblend_10.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "blend_10.drain_voltage = $&v(xblend_10.d)"
echo "blend_10.inner_voltage = $&v(xblend_10.xreplica.x)"
echo "blend_10.diode_voltage = $&v(xblend_10.vp)"
let branch = -i(vdd_plain_11)
let reference = abs(@n.xplain_11.xreference.xdiode.nsg13_lv_pmos[ids])
echo "plain_11.gate_voltage = $&v(g_plain_11)"
echo "plain_11.branch_current = $&branch"
echo "plain_11.mirror_current = $&@n.xplain_11.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "plain_11.reference_current = $&reference"
echo "plain_11.reference_gm = $&@n.xplain_11.xreference.xdiode.nsg13_lv_pmos[gm]"
echo "plain_11.sink_current = $&@n.xplain_11.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "plain_11.drain_voltage = $&v(xplain_11.d)"
echo "plain_11.inner_voltage = $&v(xplain_11.xreplica.x)"
echo "plain_11.diode_voltage = $&v(xplain_11.xreference.pd)"
let branch = -i(vdd_constant_gm_11)
let reference = abs(@n.xconstant_gm_11.xcore.xunit.nsg13_lv_nmos[ids])
echo "constant_gm_11.gate_voltage = $&v(g_constant_gm_11)"
echo "constant_gm_11.branch_current = $&branch"
echo "constant_gm_11.mirror_current = $&@n.xconstant_gm_11.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_11.reference_current = $&reference"
echo "constant_gm_11.reference_gm = $&@n.xconstant_gm_11.xcore.xunit.nsg13_lv_nmos[gm]"
echo "constant_gm_11.sink_current = $&@n.xconstant_gm_11.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "constant_gm_11.drain_voltage = $&v(xconstant_gm_11.d)"
echo "constant_gm_11.inner_voltage = $&v(xconstant_gm_11.xreplica.x)"
echo "constant_gm_11.diode_voltage = $&v(xconstant_gm_11.vp)"
let branch = -i(vdd_blend_11)
let reference = abs(@n.xblend_11.xcore.xunit.nsg13_lv_nmos[ids])
echo "blend_11.gate_voltage = $&v(g_blend_11)"
echo "blend_11.branch_current = $&branch"
echo "blend_11.mirror_current = $&@n.xblend_11.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "blend_11.reference_current = $&reference"
echo "blend_11.reference_gm = $&@n.xblend_11.xcore.xunit.nsg13_lv_nmos[gm]"
echo "blend_11.sink_current = $&@n.xblend_11.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "blend_11.drain_voltage = $&v(xblend_11.d)"
echo "blend_11.inner_voltage = $&v(xblend_11.xreplica.x)"
echo "blend_11.diode_voltage = $&v(xblend_11.vp)"
let branch = -i(vdd_plain_12)
let reference = abs(@n.xplain_12.xreference.xdiode.nsg13_lv_pmos[ids])
echo "plain_12.gate_voltage = $&v(g_plain_12)"
echo "plain_12.branch_current = $&branch"
echo "plain_12.mirror_current = $&@n.xplain_12.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "plain_12.reference_current = $&reference"
echo "plain_12.reference_gm = $&@n.xplain_12.xreference.xdiode.nsg13_lv_pmos[gm]"
echo "plain_12.sink_current = $&@n.xplain_12.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "plain_12.drain_voltage = $&v(xplain_12.d)"
echo "plain_12.inner_voltage = $&v(xplain_12.xreplica.x)"
echo "plain_12.diode_voltage = $&v(xplain_12.xreference.pd)"
let branch = -i(vdd_constant_gm_12)
let reference = abs(@n.xconstant_gm_12.xcore.xunit.nsg13_lv_nmos[ids])
echo "constant_gm_12.gate_voltage = $&v(g_constant_gm_12)"
echo "constant_gm_12.branch_current = $&branch"
echo "constant_gm_12.mirror_current = $&@n.xconstant_gm_12.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_12.reference_current = $&reference"
echo "constant_gm_12.reference_gm = $&@n.xconstant_gm_12.xcore.xunit.nsg13_lv_nmos[gm]"
echo "constant_gm_12.sink_current = $&@n.xconstant_gm_12.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "constant_gm_12.drain_voltage = $&v(xconstant_gm_12.d)"
echo "constant_gm_12.inner_voltage = $&v(xconstant_gm_12.xreplica.x)"
echo "constant_gm_12.diode_voltage = $&v(xconstant_gm_12.vp)"
let branch = -i(vdd_blend_12)
let reference = abs(@n.xblend_12.xcore.xunit.nsg13_lv_nmos[ids])
echo "blend_12.gate_voltage = $&v(g_blend_12)"
echo "blend_12.branch_current = $&branch"
echo "blend_12.mirror_current = $&@n.xblend_12.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "blend_12.reference_current = $&reference"
echo "blend_12.reference_gm = $&@n.xblend_12.xcore.xunit.nsg13_lv_nmos[gm]"
echo "blend_12.sink_current = $&@n.xblend_12.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "blend_12.drain_voltage = $&v(xblend_12.d)"
echo "blend_12.inner_voltage = $&v(xblend_12.xreplica.x)"
echo "blend_12.diode_voltage = $&v(xblend_12.vp)"
let branch = -i(vdd_plain_13)
let reference = abs(@n.xplain_13.xreference.xdiode.nsg13_lv_pmos[ids])
echo "plain_13.gate_voltage = $&v(g_plain_13)"
echo "plain_13.branch_current = $&branch"
echo "plain_13.mirror_current = $&@n.xplain_13.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "plain_13.reference_current = $&reference"
echo "plain_13.reference_gm = $&@n.xplain_13.xreference.xdiode.nsg13_lv_pmos[gm]"
echo "plain_13.sink_current = $&@n.xplain_13.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "plain_13.drain_voltage = $&v(xplain_13.d)"
echo "plain_13.inner_voltage = $&v(xplain_13.xreplica.x)"
echo "plain_13.diode_voltage = $&v(xplain_13.xreference.pd)"
let branch = -i(vdd_constant_gm_13)
let reference = abs(@n.xconstant_gm_13.xcore.xunit.nsg13_lv_nmos[ids])
echo "constant_gm_13.gate_voltage = $&v(g_constant_gm_13)"
echo "constant_gm_13.branch_current = $&branch"
echo "constant_gm_13.mirror_current = $&@n.xconstant_gm_13.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_13.reference_current = $&reference"
echo "constant_gm_13.reference_gm = $&@n.xconstant_gm_13.xcore.xunit.nsg13_lv_nmos[gm]"
echo "constant_gm_13.sink_current = $&@n.xconstant_gm_13.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "constant_gm_13.drain_voltage = $&v(xconstant_gm_13.d)"
echo "constant_gm_13.inner_voltage = $&v(xconstant_gm_13.xreplica.x)"
echo "constant_gm_13.diode_voltage = $&v(xconstant_gm_13.vp)"
let branch = -i(vdd_blend_13)
let reference = abs(@n.xblend_13.xcore.xunit.nsg13_lv_nmos[ids])
echo "blend_13.gate_voltage = $&v(g_blend_13)"
echo "blend_13.branch_current = $&branch"
echo "blend_13.mirror_current = $&@n.xblend_13.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "blend_13.reference_current = $&reference"
echo "blend_13.reference_gm = $&@n.xblend_13.xcore.xunit.nsg13_lv_nmos[gm]"
echo "blend_13.sink_current = $&@n.xblend_13.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "blend_13.drain_voltage = $&v(xblend_13.d)"
echo "blend_13.inner_voltage = $&v(xblend_13.xreplica.x)"
echo "blend_13.diode_voltage = $&v(xblend_13.vp)"
let branch = -i(vdd_plain_14)
let reference = abs(@n.xplain_14.xreference.xdiode.nsg13_lv_pmos[ids])
echo "plain_14.gate_voltage = $&v(g_plain_14)"
echo "plain_14.branch_current = $&branch"
echo "plain_14.mirror_current = $&@n.xplain_14.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "plain_14.reference_current = $&reference"
echo "plain_14.reference_gm = $&@n.xplain_14.xreference.xdiode.nsg13_lv_pmos[gm]"
echo "plain_14.sink_current = $&@n.xplain_14.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "plain_14.drain_voltage = $&v(xplain_14.d)"
echo "plain_14.inner_voltage = $&v(xplain_14.xreplica.x)"
echo "plain_14.diode_voltage = $&v(xplain_14.xreference.pd)"
let branch = -i(vdd_constant_gm_14)
let reference = abs(@n.xconstant_gm_14.xcore.xunit.nsg13_lv_nmos[ids])
echo "constant_gm_14.gate_voltage = $&v(g_constant_gm_14)"
echo "constant_gm_14.branch_current = $&branch"
echo "constant_gm_14.mirror_current = $&@n.xconstant_gm_14.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_14.reference_current = $&reference"
echo "constant_gm_14.reference_gm = $&@n.xconstant_gm_14.xcore.xunit.nsg13_lv_nmos[gm]"
echo "constant_gm_14.sink_current = $&@n.xconstant_gm_14.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "constant_gm_14.drain_voltage = $&v(xconstant_gm_14.d)"
echo "constant_gm_14.inner_voltage = $&v(xconstant_gm_14.xreplica.x)"
echo "constant_gm_14.diode_voltage = $&v(xconstant_gm_14.vp)"
let branch = -i(vdd_blend_14)
let reference = abs(@n.xblend_14.xcore.xunit.nsg13_lv_nmos[ids])
echo "blend_14.gate_voltage = $&v(g_blend_14)"
echo "blend_14.branch_current = $&branch"
echo "blend_14.mirror_current = $&@n.xblend_14.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "blend_14.reference_current = $&reference"
echo "blend_14.reference_gm = $&@n.xblend_14.xcore.xunit.nsg13_lv_nmos[gm]"
echo "blend_14.sink_current = $&@n.xblend_14.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "blend_14.drain_voltage = $&v(xblend_14.d)"
echo "blend_14.inner_voltage = $&v(xblend_14.xreplica.x)"
echo "blend_14.diode_voltage = $&v(xblend_14.vp)"
let branch = -i(vdd_plain_15)
let reference = abs(@n.xplain_15.xreference.xdiode.nsg13_lv_pmos[ids])
echo "plain_15.gate_voltage = $&v(g_plain_15)"
echo "plain_15.branch_current = $&branch"
echo "plain_15.mirror_current = $&@n.xplain_15.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "plain_15.reference_current = $&reference"
echo "plain_15.reference_gm = $&@n.xplain_15.xreference.xdiode.nsg13_lv_pmos[gm]"
echo "plain_15.sink_current = $&@n.xplain_15.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "plain_15.drain_voltage = $&v(xplain_15.d)"
echo "plain_15.inner_voltage = $&v(xplain_15.xreplica.x)"
echo "plain_15.diode_voltage = $&v(xplain_15.xreference.pd)"
let branch = -i(vdd_constant_gm_15)
let reference = abs(@n.xconstant_gm_15.xcore.xunit.nsg13_lv_nmos[ids])
echo "constant_gm_15.gate_voltage = $&v(g_constant_gm_15)"
echo "constant_gm_15.branch_current = $&branch"
echo "constant_gm_15.mirror_current = $&@n.xconstant_gm_15.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "constant_gm_15.reference_current = $&reference"
echo "constant_gm_15.reference_gm = $&@n.xconstant_gm_15.xcore.xunit.nsg13_lv_nmos[gm]"
echo "constant_gm_15.sink_current = $&@n.xconstant_gm_15.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "constant_gm_15.drain_voltage = $&v(xconstant_gm_15.d)"
echo "constant_gm_15.inner_voltage = $&v(xconstant_gm_15.xreplica.x)"
echo "constant_gm_15.diode_voltage = $&v(xconstant_gm_15.vp)"
let branch = -i(vdd_blend_15)
let reference = abs(@n.xblend_15.xcore.xunit.nsg13_lv_nmos[ids])
echo "blend_15.gate_voltage = $&v(g_blend_15)"
echo "blend_15.branch_current = $&branch"
echo "blend_15.mirror_current = $&@n.xblend_15.xreplica.xmirror.nsg13_lv_nmos[ids]"
echo "blend_15.reference_current = $&reference"
echo "blend_15.reference_gm = $&@n.xblend_15.xcore.xunit.nsg13_lv_nmos[gm]"
echo "blend_15.sink_current = $&@n.xblend_15.xreplica.xsink.nsg13_lv_nmos[ids]"
echo "blend_15.drain_voltage = $&v(xblend_15.d)"
echo "blend_15.inner_voltage = $&v(xblend_15.xreplica.x)"
echo "blend_15.diode_voltage = $&v(xblend_15.vp)"
.endc
.end
