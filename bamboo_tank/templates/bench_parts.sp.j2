{% macro conditions(flavour, corner, models, seed, core) %}
{% if flavour == "standalone" %}
* Corner {{ corner.name }}
.lib {{ models }}/cornerMOSlv.lib mos_{{ corner.process }}
.lib {{ models }}/cornerRES.lib res_{{ corner.res }}
.lib {{ models }}/cornerCAP.lib cap_{{ corner.cap }}
.temp {{ corner.temp_c }}
.param vdd={{ corner.vdd_v }}
.option seed={{ seed }}
.include {{ core }}
{% elif flavour == "cace" %}
* Conditions that CACE substitutes
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerMOSlv.lib mos_CACE{corner}
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerRES.lib res_CACE{res_corner}
.lib CACE{PDK_ROOT}/CACE{PDK}/libs.tech/ngspice/models/cornerCAP.lib cap_CACE{cap_corner}
.temp CACE{temperature}
.param vdd=CACE{vdd}
.option seed=CACE{seed}
.include CACE{DUT_path}
{% endif %}
{% endmacro %}

{% macro loads(spiral, buffer_input) %}
* Spiral and buffer input loads
.include {{ spiral }}
xspiral outp outn tapp tapn vdd vss spiral
cbufferp outp vss {{ buffer_input }}
cbuffern outn vss {{ buffer_input }}
{% endmacro %}

{% macro supply(mirror, ibias_amps, ibias_kelvin) %}
* Supply, measured by vvdd
vvdd vdd 0 {vdd}
vvss vss 0 0

* Temperature-proportional reference into the ibias pin through a kit PMOS mirror
* The mirror's diode runs from its own source, so that vvdd measures the core and ibias alone.
vreference reference_supply 0 {vdd}
breference reference vss i={{ ibias_amps }}*(temper+273.15)/{{ ibias_kelvin }}
xmreference reference reference reference_supply reference_supply sg13_lv_pmos w={{ mirror.w }} l={{ mirror.l }} ng={{ mirror.fingers }} m=1
xmibias ibias reference vdd vdd sg13_lv_pmos w={{ mirror.w }} l={{ mirror.l }} ng={{ mirror.fingers }} m=1

* Core
xdut outp outn tapp tapn vtune code0 code1 code2 en ibias vdd vss vco_core
{% endmacro %}

{% macro code_sources(first) %}
.param code={{ first }}
vcode0 code0 vss {vdd*(code-2*floor(code/2))}
vcode1 code1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 vss {vdd*floor(code/4)}
{% endmacro %}

{% macro control_head(flavour, osdi) %}
.control
{% if flavour == "standalone" %}
{% for path in osdi %}
pre_osdi {{ path }}
{% endfor %}
{% endif %}
set num_threads=1
set wr_singlescale
set wr_vecnames
{% endmacro %}
