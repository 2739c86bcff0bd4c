* stela {{ cell }} leakage {{ variant }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ gmin }}
{% for state in states %}
{% set k = loop.index0 -%}
* state {{ k }}
vvdd{{ k }} vdd{{ k }} 0 {{ vdd }}
vclk{{ k }} clk{{ k }} 0 {{ state.clock * vdd }}
vdat{{ k }} dat{{ k }} 0 {{ state.data * vdd }}
{% for name, level in state.side.items() -%}
vside{{ k }}_{{ name|lower }} side{{ k }}_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
x{{ k }} {{ state.ports|join(" ") }} {{ cell }}
.nodeset v(q{{ k }})={{ state.q * vdd }}{% for node, volts in state.nodes.items() %} v(x{{ k }}.{{ node }})={{ volts }}{% endfor %}
{% endfor %}
.control
set num_threads=1
op
{% for state in states %}
{% set k = loop.index0 -%}
let power = -({{ vdd }} * i(vvdd{{ k }}) + {{ state.clock * vdd }} * i(vclk{{ k }}) + {{ state.data * vdd }} * i(vdat{{ k }}){% for name, level in state.side.items() %} + {{ level * vdd }} * i(vside{{ k }}_{{ name|lower }}){% endfor %}) * 1e9
let volts = v(q{{ k }})
echo "STELA LEAK state={{ k }} power_nw=$&power q=$&volts"
{% endfor %}
echo "STELA END"
.endc
.end
