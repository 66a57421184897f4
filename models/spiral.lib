* Spiral inductor model computed from pairloom's description of the kit's inductor2 geometry; not a measurement.
* Needs .param rsh_tm1 and rsh_tm2 (TopMetal1 and TopMetal2, ohm per square at 27 C), which every corner sets.
* The oxide capacitance and the substrate resistor stay outside: each netlist writes them in series from LA
* and from LB to VSS, as SpiralModel.outside_elements gives them.

.subckt inductor LA LB SUB w=0 s=0 d=0 nr_r=0

* geometry in um
.param wu={w*1e6} su={s*1e6} du={d*1e6} n={nr_r}
.param pitch={wu+su}
.param outer={du+2*n*wu+2*(n-1)*su}
.param root2={sqrt(2)}
.param cross={wu/root2+0.9143*su+0.02}
.param lead_x={n<=2 ? pitch/2 : cross+su+1.5*wu}

* A missing geometry, turns that are not whole, or a sheet resistance of zero or less make every
* element below infinite or NaN, which stops ngspice with an error.
.param valid={(wu>0)*(su>0)*(du>0)*(n>=1)*(n==floor(n))*(rsh_tm1>0)*(rsh_tm2>0)}

* centreline lengths on each metal, um
.param rings={8*(root2-1)*(n*(du+wu)+pitch*n*(n-1))}
.param leads={2*(30+(n-1)*pitch+wu/2)}
.param cross_tm2={2*cross-pitch+root2*pitch}
.param cross_tm1={2*cross+wu-pitch+root2*pitch}
.param len_tm2={rings-2*lead_x-(n-1)*(4*cross+wu)+(n-1)*cross_tm2+(n<2 ? leads : 0)}
.param len_tm1={(n-1)*cross_tm1+(n<2 ? 0 : leads)}

* Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", section III, octagon
* (c1 1.07, c2 2.29, c3 0, c4 0.19)
.param fill={(outer-du)/(outer+du)}
.param inductance={4e-7*3.14159265358979*n*n*(outer+du)/2*1e-6*1.07/2*(log(2.29/fill)+0.19*fill*fill)}

* Trace resistance dt kelvin above 27 C: sheet resistance with TC1RSTM1 3700 and TC1RSTM2 3800 ppm/K
* (SG13G2 process specification, section 2.13), times the skin factor at 2.44 GHz for TopMetal1 2.0 um
* and TopMetal2 3.0 um thick (section 2.16).
.func skin(sheet, thick) {(thick/sqrt(sheet*thick/(3.14159265358979*2.44e9*4e-7*3.14159265358979)))
+ /(1-exp(-thick/sqrt(sheet*thick/(3.14159265358979*2.44e9*4e-7*3.14159265358979))))}
.func traces(dt) {len_tm2/wu*rsh_tm2*(1+3.8e-3*dt)*skin(rsh_tm2*(1+3.8e-3*dt), 3e-6)
+ +len_tm1/wu*rsh_tm1*(1+3.7e-3*dt)*skin(rsh_tm1*(1+3.7e-3*dt), 2e-6)}

* TopVia2 at 1.1 ohm per cut (RTV2, section 2.14), a square array at each of the 2*nr_r landings, held
* at its 27 C value because the specification gives it no temperature coefficient
.param vias={nint((wu+0.06)/1.96-0.5)}
.param via_r={n<2 ? 0 : 2*n*1.1/(vias*vias)}

* A resistance that names temper turns into a B source, which has no thermal noise, so the temperature
* goes in through tc1 and tc2 instead, fitted exactly at -40, 27 and 85 C.
.param r27={traces(0)+via_r}
.param slope_hot={(traces(58)+via_r-r27)/r27/58}
.param slope_cold={(traces(-67)+via_r-r27)/r27/(-67)}
.param tc2_fit={(slope_hot-slope_cold)/125}
.param tc1_fit={slope_hot-58*tc2_fit}

L1 LA mid {inductance/valid}
R1 mid LB {r27/valid} tc1={tc1_fit} tc2={tc2_fit}
.ends inductor
