* stela {{ cell }} {{ title }} {{ variant }} {{ corner }}
{% import "retry.j2" as retry with context -%}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ gmin }}

* copies on one clock, each with its own supply, data source and load
* each ramp reaches its pins through 1 ohm, because an ideal source on a pin aborts
* transients at the ramp's corners (Timestep too small on the source's branch)
vclk clk_source 0 pwl({{ clock }})
rclk clk_source clk 1
{% for name, level in side.items() -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
{% for copy in copies -%}
vvdd_{{ copy.name }} vdd_{{ copy.name }} 0 {{ vdd }}
vdat_{{ copy.name }} dat_{{ copy.name }}_source 0 pwl({{ copy.data }})
rdat_{{ copy.name }} dat_{{ copy.name }}_source dat_{{ copy.name }} 1
x{{ copy.name }} {{ copy.ports|join(" ") }} {{ cell }}
cload_{{ copy.name }} q_{{ copy.name }} 0 {{ load_f }}
{% endfor %}
.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}

let supply = {{ vdd }}
let tmax = {{ tmax_ps }}p
let tstop = {{ stop_s }}
let tneed = {{ need_s }}
{{ retry.tran(method, "tneed", "") }}

let slewps = {{ slew_s }} * 1e12
let loadff = {{ load_f }} * 1e15
echo "STELA SETUP vdd=$&supply slew_ps=$&slewps load_ff=$&loadff last_ns={{ last_ns }}"
{% for window in windows %}
{% set k = loop.index0 -%}
* {{ window.name }}: copy {{ window.instance }} from {{ window.start_ns }} to {{ window.end_ns }} ns
meas tran charge{{ k }} integ i(vvdd_{{ window.instance }}) from={{ window.start_ns }}n to={{ window.end_ns }}n
meas tran tail{{ k }} integ i(vvdd_{{ window.instance }}) from={{ window.end_ns - last_ns }}n to={{ window.end_ns }}n
meas tran qstart{{ k }} find v(q_{{ window.instance }}) at={{ window.start_ns }}n
meas tran qend{{ k }} find v(q_{{ window.instance }}) at={{ window.end_ns }}n
meas tran qlow{{ k }} min v(q_{{ window.instance }}) from={{ window.start_ns }}n to={{ window.end_ns }}n
meas tran qhigh{{ k }} max v(q_{{ window.instance }}) from={{ window.start_ns }}n to={{ window.end_ns }}n
let supplyfj{{ k }} = -supply * charge{{ k }} * 1e15
let lastfj{{ k }} = -supply * tail{{ k }} * 1e15
echo "STELA ENERGY event={{ window.name }} start_ns={{ window.start_ns }} end_ns={{ window.end_ns }} supply_fj=$&supplyfj{{ k }} last_fj=$&lastfj{{ k }} q_start_v=$&qstart{{ k }} q_end_v=$&qend{{ k }} q_low_v=$&qlow{{ k }} q_high_v=$&qhigh{{ k }}"
{% endfor %}
echo "STELA END"
.endc
.end
