* stela {{ cell }} leakage of every stored state as an operating point from the hold's last nodes {{ variant }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ leakage_gmin }}

{% for name, level in side.items() -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
{% for state in states -%}
* {{ state.when }}
vvdd_{{ state.name }} vdd_{{ state.name }} 0 {{ vdd }}
vclk_{{ state.name }} clk_{{ state.name }} 0 {{ state.clock_level * vdd }}
vdat_{{ state.name }} dat_{{ state.name }} 0 {{ state.data_level * vdd }}
{% for input in state.sides -%}
v{{ input.net }} {{ input.net }} 0 {{ input.level * vdd }}
{% endfor -%}
x{{ state.name }} {{ state.ports|join(" ") }} {{ cell }}
.nodeset v(q_{{ state.name }})={{ state.q_v }}{% for node, volts in state.nodes.items() %} v(x{{ state.name }}.{{ node }})={{ volts }}{% endfor %}
{% endfor %}
.control
set num_threads=1
op
{% for state in states %}
{% set k = loop.index0 -%}
let supplypw{{ k }} = -{{ vdd }} * i(vvdd_{{ state.name }}) * 1e12
let q{{ k }} = v(q_{{ state.name }})
echo "STELA OP state={{ state.name }} supply_pw=$&supplypw{{ k }} q_v=$&q{{ k }}"
{% endfor %}
echo "STELA END"
.endc
.end
