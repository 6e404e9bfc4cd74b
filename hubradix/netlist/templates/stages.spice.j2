{#- ---------------------------------------------------------------------------
    stages.spice.j2   three-stage circuit of the stage benches
    --------------------------------------------------------------------------- -#}
{%- set stage = sizing.stage %}
{%- set ifs = stage.full_scale_ua %}
{{ header }}
.param vdd = {{ stage.vdd }}
* The held gates float in hold, so a 1 TOhm shunt on every node lets the
* operating point converge. It is far below any leakage that matters in 8 ns.
* The tolerances come from the bench's study in "hub-radix sign-off cost and
* simulator tolerances": chgtol below its default of 1e-14 C sets the time
* step where the switch opens, because the held gate carries only about 60 fC.
.option klu reltol=1e-4 method=gear rshunt=1e12 {{ tolerances }}

* ===========================================================================
* Supplies and clocks
* ===========================================================================
vsup   vdd   0  {vdd}
vdut   vddd  0  {vdd}
vphi1  phi1  0  pwl({% for t, v in phase1 %}{{ "%.4f" | format(t) }}n {{ "{vdd}" if v else "0" }} {% endfor %})
vphi2  phi2  0  pwl({% for t, v in phase2 %}{{ "%.4f" | format(t) }}n {{ "{vdd}" if v else "0" }} {% endfor %})

{% include "bias.spice.j2" %}

* ===========================================================================
* Preceding stage, stage under test, load stage
* ===========================================================================
{%- if low_level is defined %}
* The control block sets the preceding stage's input by an alter of vlevel,
* whose volts are the microamperes that gpre sinks from npre.
vlevel nlevel 0     dc {{ low_level }}
gpre   npre   0     nlevel 0  1e-6
{%- else %}
ipre   npre  0     pwl({% for t, x in steps %}{{ "%.4f" | format(t) }}n {{ "%.5g" | format((level_offset - x * ifs) * 1e-6) }} {% endfor %})
{%- endif %}
xpre   npre  nin   phi2  dpre  vbf  vbr  vbc  vbp  vth  vdd   0  cm_stage
vmin   nin   iin   0
xdut   iin   iout  phi1  ddut  vbf  vbr  vbc  vbp  vth  vddd  0  cm_stage
vmout  iout  nload 0
xload  nload nlout phi2  dload vbf  vbr  vbc  vbp  vth  vdd   0  cm_stage
vlout  nlout 0     0.55

* Every stage starts in hold with its latch evaluating, a state with several
* DC solutions, so the operating point is steered to decision 0.
{%- for name in ("xpre", "xdut", "xload") %}
.nodeset v({{ name }}.q)=0 v({{ name }}.qb)={{ stage.vdd }} v({{ name }}.outn)={{ stage.vdd }} v({{ name }}.outp)=0
+ v({{ name }}.gb)=0 v({{ name }}.top)={{ stage.vdd }} v({{ name }}.bot)=0 v({{ name }}.pg)={{ stage.vdd }}
+ v({{ name }}.g2)=0.6
{%- endfor %}

.tran 100p {{ "%.3f" | format(stop_ns) }}n
