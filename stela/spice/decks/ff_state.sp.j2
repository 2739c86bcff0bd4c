* stela {{ cell }} stored states for leakage {{ variant }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}

vvdd vdd 0 {{ vdd }}
{% for state in states %}
{% set k = loop.index0 -%}
* state {{ k }}: store {{ state.q }} with one clock edge, then move the data pin with the flop closed
vclk{{ k }} clk{{ k }} 0 pwl(0 0 0.1n 0 0.11n {{ vdd }} 1.1n {{ vdd }} 1.11n {{ state.clock * vdd }})
vdat{{ k }} dat{{ k }} 0 pwl(0 {{ state.q * vdd }} 1.6n {{ state.q * vdd }} 1.61n {{ state.data * vdd }})
{% for name, level in state.side.items() -%}
vside{{ k }}_{{ name|lower }} side{{ k }}_{{ name|lower }} 0 pwl(0 {{ state.store_side[name] * vdd }} 1.6n {{ state.store_side[name] * vdd }} 1.61n {{ level * vdd }})
{% endfor -%}
x{{ k }} {{ state.ports|join(" ") }} {{ cell }}
{% endfor %}
.control
set num_threads=1
option reltol={{ reltol }}
tran 1p 6n 0 10p
{% for state in states %}
{% set k = loop.index0 -%}
{% for node in nodes -%}
meas tran n{{ k }}_{{ loop.index0 }} find v(x{{ k }}.{{ node }}) at=6n
{% endfor -%}
meas tran n{{ k }}_q find v(q{{ k }}) at=6n
echo "STELA STATE state={{ k }} q=$&n{{ k }}_q"
{% for node in nodes -%}
echo "STELA NODE state={{ k }} node={{ node }} volts=$&n{{ k }}_{{ loop.index0 }}"
{% endfor -%}
{% endfor %}
echo "STELA END"
.endc
.end
