* sg13_lv_nmos finger of 1.4/0.13 um in each role of the LNA, written by lna.device_data; don't edit
* The corner's model lines go below the title. Every finger is the kit's RF model (rfmode=1).

* M1 under its cascode, and M1' with both cascodes off (MG-LP), for the inner nodes
Vdd vdd 0 {vdd}
Vg g 0 0.5
Xstack_cs x1 g 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Xstack_cascode vdd vdd x1 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Xstack_starved x3 g 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Xstack_off1 vdd 0 x3 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Xstack_off2 vdd 0 x3 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Xdiode g g 0 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1

* one finger a role
Vcs_g cs_g 0 0
Vcs_d cs_d 0 0
Vcs_s cs_s 0 0
Xcs cs_d cs_g cs_s 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Vcascode_g cascode_g 0 0
Vcascode_d cascode_d 0 0
Vcascode_s cascode_s 0 0
Xcascode cascode_d cascode_g cascode_s 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Voff_g off_g 0 0
Voff_d off_d 0 0
Voff_s off_s 0 0
Xoff off_d off_g off_s 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Vstarved_g starved_g 0 0
Vstarved_d starved_d 0 0
Vstarved_s starved_s 0 0
Xstarved starved_d starved_g starved_s 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1
Voff_starved_g off_starved_g 0 0
Voff_starved_d off_starved_d 0 0
Voff_starved_s off_starved_s 0 0
Xoff_starved off_starved_d off_starved_g off_starved_s 0 sg13_lv_nmos w=1.4u l=0.13u ng=1 rfmode=1

.control
set num_threads=1
let vgs = 0.35
while vgs < 0.7125
  alter vg dc = vgs
  op
  set vx = "$&v(x1)"
  set vst = "$&v(x3)"
  set vdd = "$&v(vdd)"
  set vgs = "$&vgs"
  echo "data vgs $vgs"
  echo "data vx $vx"
  echo "data vstarved $vst"
  echo "data diode.ids $&@n.xdiode.nsg13_lv_nmos[ids]"
  echo "data cs.ids $&@n.xstack_cs.nsg13_lv_nmos[ids]"
  echo "data cs.gm $&@n.xstack_cs.nsg13_lv_nmos[gm]"
  echo "data cs.gds $&@n.xstack_cs.nsg13_lv_nmos[gds]"
  echo "data cs.sid $&@n.xstack_cs.nsg13_lv_nmos[sid]"
  echo "data cs.rg $&@n.xstack_cs.nsg13_lv_nmos[rg]"
  echo "data cascode.ids $&@n.xstack_cascode.nsg13_lv_nmos[ids]"
  echo "data cascode.gm $&@n.xstack_cascode.nsg13_lv_nmos[gm]"
  echo "data cascode.gds $&@n.xstack_cascode.nsg13_lv_nmos[gds]"
  echo "data cascode.sid $&@n.xstack_cascode.nsg13_lv_nmos[sid]"
  echo "data cascode.rg $&@n.xstack_cascode.nsg13_lv_nmos[rg]"
  echo "data starved.sid $&@n.xstack_starved.nsg13_lv_nmos[sid]"
  alter vcs_g dc = $vgs
  alter vcs_d dc = $vx
  alter vcs_s dc = 0
  alter vcascode_g dc = $vdd
  alter vcascode_d dc = $vdd
  alter vcascode_s dc = $vx
  alter voff_g dc = 0
  alter voff_d dc = $vdd
  alter voff_s dc = $vx
  alter vstarved_g dc = $vgs
  alter vstarved_d dc = $vst
  alter vstarved_s dc = 0
  alter voff_starved_g dc = 0
  alter voff_starved_d dc = $vdd
  alter voff_starved_s dc = $vst
  alter vcs_g acmag = 1
  alter vcs_d acmag = 0
  alter vcs_s acmag = 0
  alter vcascode_g acmag = 1
  alter vcascode_d acmag = 0
  alter vcascode_s acmag = 0
  alter voff_g acmag = 1
  alter voff_d acmag = 0
  alter voff_s acmag = 0
  alter vstarved_g acmag = 1
  alter vstarved_d acmag = 0
  alter vstarved_s acmag = 0
  alter voff_starved_g acmag = 1
  alter voff_starved_d acmag = 0
  alter voff_starved_s acmag = 0
  ac lin 1 2.44e+09 2.44e+09
  let yr = real(-i(vcs_g))
  let yc = imag(-i(vcs_g)) / 1.5330972e+10
  echo "data cs.g_gg $&yr"
  echo "data cs.c_gg $&yc"
  let yr = real(-i(vcs_d))
  let yc = imag(-i(vcs_d)) / 1.5330972e+10
  echo "data cs.g_dg $&yr"
  echo "data cs.c_dg $&yc"
  let yr = real(-i(vcs_s))
  let yc = imag(-i(vcs_s)) / 1.5330972e+10
  echo "data cs.g_sg $&yr"
  echo "data cs.c_sg $&yc"
  let yr = real(-i(vcascode_g))
  let yc = imag(-i(vcascode_g)) / 1.5330972e+10
  echo "data cascode.g_gg $&yr"
  echo "data cascode.c_gg $&yc"
  let yr = real(-i(vcascode_d))
  let yc = imag(-i(vcascode_d)) / 1.5330972e+10
  echo "data cascode.g_dg $&yr"
  echo "data cascode.c_dg $&yc"
  let yr = real(-i(vcascode_s))
  let yc = imag(-i(vcascode_s)) / 1.5330972e+10
  echo "data cascode.g_sg $&yr"
  echo "data cascode.c_sg $&yc"
  let yr = real(-i(voff_g))
  let yc = imag(-i(voff_g)) / 1.5330972e+10
  echo "data off.g_gg $&yr"
  echo "data off.c_gg $&yc"
  let yr = real(-i(voff_d))
  let yc = imag(-i(voff_d)) / 1.5330972e+10
  echo "data off.g_dg $&yr"
  echo "data off.c_dg $&yc"
  let yr = real(-i(voff_s))
  let yc = imag(-i(voff_s)) / 1.5330972e+10
  echo "data off.g_sg $&yr"
  echo "data off.c_sg $&yc"
  let yr = real(-i(vstarved_g))
  let yc = imag(-i(vstarved_g)) / 1.5330972e+10
  echo "data starved.g_gg $&yr"
  echo "data starved.c_gg $&yc"
  let yr = real(-i(vstarved_d))
  let yc = imag(-i(vstarved_d)) / 1.5330972e+10
  echo "data starved.g_dg $&yr"
  echo "data starved.c_dg $&yc"
  let yr = real(-i(vstarved_s))
  let yc = imag(-i(vstarved_s)) / 1.5330972e+10
  echo "data starved.g_sg $&yr"
  echo "data starved.c_sg $&yc"
  let yr = real(-i(voff_starved_g))
  let yc = imag(-i(voff_starved_g)) / 1.5330972e+10
  echo "data off_starved.g_gg $&yr"
  echo "data off_starved.c_gg $&yc"
  let yr = real(-i(voff_starved_d))
  let yc = imag(-i(voff_starved_d)) / 1.5330972e+10
  echo "data off_starved.g_dg $&yr"
  echo "data off_starved.c_dg $&yc"
  let yr = real(-i(voff_starved_s))
  let yc = imag(-i(voff_starved_s)) / 1.5330972e+10
  echo "data off_starved.g_sg $&yr"
  echo "data off_starved.c_sg $&yc"
  destroy all
  alter vcs_g acmag = 0
  alter vcs_d acmag = 1
  alter vcs_s acmag = 0
  alter vcascode_g acmag = 0
  alter vcascode_d acmag = 1
  alter vcascode_s acmag = 0
  alter voff_g acmag = 0
  alter voff_d acmag = 1
  alter voff_s acmag = 0
  alter vstarved_g acmag = 0
  alter vstarved_d acmag = 1
  alter vstarved_s acmag = 0
  alter voff_starved_g acmag = 0
  alter voff_starved_d acmag = 1
  alter voff_starved_s acmag = 0
  ac lin 1 2.44e+09 2.44e+09
  let yr = real(-i(vcs_g))
  let yc = imag(-i(vcs_g)) / 1.5330972e+10
  echo "data cs.g_gd $&yr"
  echo "data cs.c_gd $&yc"
  let yr = real(-i(vcs_d))
  let yc = imag(-i(vcs_d)) / 1.5330972e+10
  echo "data cs.g_dd $&yr"
  echo "data cs.c_dd $&yc"
  let yr = real(-i(vcs_s))
  let yc = imag(-i(vcs_s)) / 1.5330972e+10
  echo "data cs.g_sd $&yr"
  echo "data cs.c_sd $&yc"
  let yr = real(-i(vcascode_g))
  let yc = imag(-i(vcascode_g)) / 1.5330972e+10
  echo "data cascode.g_gd $&yr"
  echo "data cascode.c_gd $&yc"
  let yr = real(-i(vcascode_d))
  let yc = imag(-i(vcascode_d)) / 1.5330972e+10
  echo "data cascode.g_dd $&yr"
  echo "data cascode.c_dd $&yc"
  let yr = real(-i(vcascode_s))
  let yc = imag(-i(vcascode_s)) / 1.5330972e+10
  echo "data cascode.g_sd $&yr"
  echo "data cascode.c_sd $&yc"
  let yr = real(-i(voff_g))
  let yc = imag(-i(voff_g)) / 1.5330972e+10
  echo "data off.g_gd $&yr"
  echo "data off.c_gd $&yc"
  let yr = real(-i(voff_d))
  let yc = imag(-i(voff_d)) / 1.5330972e+10
  echo "data off.g_dd $&yr"
  echo "data off.c_dd $&yc"
  let yr = real(-i(voff_s))
  let yc = imag(-i(voff_s)) / 1.5330972e+10
  echo "data off.g_sd $&yr"
  echo "data off.c_sd $&yc"
  let yr = real(-i(vstarved_g))
  let yc = imag(-i(vstarved_g)) / 1.5330972e+10
  echo "data starved.g_gd $&yr"
  echo "data starved.c_gd $&yc"
  let yr = real(-i(vstarved_d))
  let yc = imag(-i(vstarved_d)) / 1.5330972e+10
  echo "data starved.g_dd $&yr"
  echo "data starved.c_dd $&yc"
  let yr = real(-i(vstarved_s))
  let yc = imag(-i(vstarved_s)) / 1.5330972e+10
  echo "data starved.g_sd $&yr"
  echo "data starved.c_sd $&yc"
  let yr = real(-i(voff_starved_g))
  let yc = imag(-i(voff_starved_g)) / 1.5330972e+10
  echo "data off_starved.g_gd $&yr"
  echo "data off_starved.c_gd $&yc"
  let yr = real(-i(voff_starved_d))
  let yc = imag(-i(voff_starved_d)) / 1.5330972e+10
  echo "data off_starved.g_dd $&yr"
  echo "data off_starved.c_dd $&yc"
  let yr = real(-i(voff_starved_s))
  let yc = imag(-i(voff_starved_s)) / 1.5330972e+10
  echo "data off_starved.g_sd $&yr"
  echo "data off_starved.c_sd $&yc"
  destroy all
  alter vcs_g acmag = 0
  alter vcs_d acmag = 0
  alter vcs_s acmag = 1
  alter vcascode_g acmag = 0
  alter vcascode_d acmag = 0
  alter vcascode_s acmag = 1
  alter voff_g acmag = 0
  alter voff_d acmag = 0
  alter voff_s acmag = 1
  alter vstarved_g acmag = 0
  alter vstarved_d acmag = 0
  alter vstarved_s acmag = 1
  alter voff_starved_g acmag = 0
  alter voff_starved_d acmag = 0
  alter voff_starved_s acmag = 1
  ac lin 1 2.44e+09 2.44e+09
  let yr = real(-i(vcs_g))
  let yc = imag(-i(vcs_g)) / 1.5330972e+10
  echo "data cs.g_gs $&yr"
  echo "data cs.c_gs $&yc"
  let yr = real(-i(vcs_d))
  let yc = imag(-i(vcs_d)) / 1.5330972e+10
  echo "data cs.g_ds $&yr"
  echo "data cs.c_ds $&yc"
  let yr = real(-i(vcs_s))
  let yc = imag(-i(vcs_s)) / 1.5330972e+10
  echo "data cs.g_ss $&yr"
  echo "data cs.c_ss $&yc"
  let yr = real(-i(vcascode_g))
  let yc = imag(-i(vcascode_g)) / 1.5330972e+10
  echo "data cascode.g_gs $&yr"
  echo "data cascode.c_gs $&yc"
  let yr = real(-i(vcascode_d))
  let yc = imag(-i(vcascode_d)) / 1.5330972e+10
  echo "data cascode.g_ds $&yr"
  echo "data cascode.c_ds $&yc"
  let yr = real(-i(vcascode_s))
  let yc = imag(-i(vcascode_s)) / 1.5330972e+10
  echo "data cascode.g_ss $&yr"
  echo "data cascode.c_ss $&yc"
  let yr = real(-i(voff_g))
  let yc = imag(-i(voff_g)) / 1.5330972e+10
  echo "data off.g_gs $&yr"
  echo "data off.c_gs $&yc"
  let yr = real(-i(voff_d))
  let yc = imag(-i(voff_d)) / 1.5330972e+10
  echo "data off.g_ds $&yr"
  echo "data off.c_ds $&yc"
  let yr = real(-i(voff_s))
  let yc = imag(-i(voff_s)) / 1.5330972e+10
  echo "data off.g_ss $&yr"
  echo "data off.c_ss $&yc"
  let yr = real(-i(vstarved_g))
  let yc = imag(-i(vstarved_g)) / 1.5330972e+10
  echo "data starved.g_gs $&yr"
  echo "data starved.c_gs $&yc"
  let yr = real(-i(vstarved_d))
  let yc = imag(-i(vstarved_d)) / 1.5330972e+10
  echo "data starved.g_ds $&yr"
  echo "data starved.c_ds $&yc"
  let yr = real(-i(vstarved_s))
  let yc = imag(-i(vstarved_s)) / 1.5330972e+10
  echo "data starved.g_ss $&yr"
  echo "data starved.c_ss $&yc"
  let yr = real(-i(voff_starved_g))
  let yc = imag(-i(voff_starved_g)) / 1.5330972e+10
  echo "data off_starved.g_gs $&yr"
  echo "data off_starved.c_gs $&yc"
  let yr = real(-i(voff_starved_d))
  let yc = imag(-i(voff_starved_d)) / 1.5330972e+10
  echo "data off_starved.g_ds $&yr"
  echo "data off_starved.c_ds $&yc"
  let yr = real(-i(voff_starved_s))
  let yc = imag(-i(voff_starved_s)) / 1.5330972e+10
  echo "data off_starved.g_ss $&yr"
  echo "data off_starved.c_ss $&yc"
  destroy all
  let vgs = vgs + 0.025
end
.endc
.end
