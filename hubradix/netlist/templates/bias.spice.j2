{#- ---------------------------------------------------------------------------
    bias.spice.j2   bench bias from ideal currents into replicas
    --------------------------------------------------------------------------- -#}
{%- set stage = sizing.stage %}
{%- set ifs = stage.full_scale_ua %}
{%- set ib = stage.beta * ifs %}
{%- set fold = (1 + bias_radix) * ib + 0.9 * ifs %}
{%- set reference = bias_radix / 2 * ifs %}
{%- set mf = sizing.device.MF %}
{%- set mr = sizing.device.MR %}
{%- set unit = sizing.mirror %}
* ===========================================================================
* Bias from ideal references into kit replicas
* ===========================================================================
{%- set mfc = sizing.device.MFC %}
{%- set mrc = sizing.device.MRC %}
* Each replica sets its own node (r...) and an ideal buffer copies it onto
* the line that the stages share. The stages draw no DC current from the
* lines, and the buffers keep the stages' kicks off the replicas. Large
* decoupling capacitors did that before, but they froze the lines at
* whatever the operating point gave: where ngspice fell back to its
* transient operating point, the lines stayed tens of mV off for the whole
* run. The lines are checked for drift over every run.
ifold  rbf  0    {{ (fold / (mf.ng | fingers)) | ua }}
xfold  nfr  rbf  vdd  vdd  sg13_lv_pmos w={{ (mf.w / (mf.ng | fingers)) | um }} l={{ mf.l | um }} ng=1 m=1
xfoldc rbf  rbp  nfr  vdd  sg13_lv_pmos w={{ (mfc.w / (mfc.ng | fingers)) | um }} l={{ mfc.l | um }} ng=1 m=1
iref   rbr  0    {{ (reference / (mr.ng | fingers)) | ua }}
xref   nrr  rbr  vdd  vdd  sg13_lv_pmos w={{ (mr.w / (mr.ng | fingers)) | um }} l={{ mr.l | um }} ng=1 m=1
xrefc  rbr  rbp  nrr  vdd  sg13_lv_pmos w={{ (mrc.w / (mrc.ng | fingers)) | um }} l={{ mrc.l | um }} ng=1 m=1
ipcas  rbp  0    {{ bias.pcascode_ua | ua }}
xpcas  rbp  rbp  vdd  vdd  sg13_lv_pmos w={{ bias.pcascode_w | um }} l={{ bias.pcascode_l | um }} ng=1 m=1
icas   vdd  rbc  {{ bias.cascode_ua | ua }}
xcas   rbc  rbc  0    0    sg13_lv_nmos w={{ bias.cascode_w | um }} l={{ bias.cascode_l | um }} ng=1 m=1
ithr   vdd  rth  {{ ((ib + 0.5 * ifs) / unit.diode_units) | ua }}
xthc   rth  rbc  nthr 0    sg13_lv_nmos w={{ (sizing.cascode.unit_w * sizing.cascode.unit_fingers) | um }} l={{ sizing.cascode.unit_l | um }} ng={{ sizing.cascode.unit_fingers | fingers }} m=1
xthd   nthr rth  0    0    sg13_lv_nmos w={{ unit.unit_w | um }} l={{ unit.unit_l | um }} ng=1 m=1
ebf    vbf  0    rbf  0  1
ebr    vbr  0    rbr  0  1
ebc    vbc  0    rbc  0  1
eth    vth  0    rth  0  1
ebp    vbp  0    rbp  0  1
