* stela {{ cell }} leakage of {{ state.when }} by a long hold {{ variant }} {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ leakage_gmin }}

* a clock pulse stores Q, then CLK and D take the state's levels and hold them
* each ramp reaches its pins through 1 ohm, because an ideal source on a pin aborts
* transients at the ramp's corners (Timestep too small on the source's branch)
{% for name, level in side.items() -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
vvdd vdd_{{ state.name }} 0 {{ vdd }}
vclk clk_{{ state.name }}_source 0 pwl({{ state.clock }})
rclk clk_{{ state.name }}_source clk_{{ state.name }} 1
vdat dat_{{ state.name }}_source 0 pwl({{ state.data }})
rdat dat_{{ state.name }}_source dat_{{ state.name }} 1
{% for input in state.sides -%}
* {{ input.pin }} keeps its store level through the clock pulse, then takes the state's
v{{ input.net }} {{ input.net }}_source 0 pwl({{ input.wave }})
r{{ input.net }} {{ input.net }}_source {{ input.net }} 1
{% endfor -%}
x{{ state.name }} {{ state.ports|join(" ") }} {{ cell }}
.nodeset v(q_{{ state.name }})={{ state.q * vdd }}

.control
set num_threads=1

* The supply current of a held state decays as 1/t for milliseconds, because some
* nodes between off transistors charge only by leakage, so the hold is long, the
* tolerances tight and the steps free to grow to a tenth of the hold.
option reltol={{ leakage_reltol }} abstol={{ leakage_abstol }} vntol={{ leakage_vntol }} method=gear
tran 1p {{ hold_s }} 0 {{ leakage_tmax_s }}

meas tran early find i(vvdd) at={{ early_s }}
meas tran late find i(vvdd) at={{ hold_s }}
meas tran clock find i(vclk) at={{ hold_s }}
meas tran data find i(vdat) at={{ hold_s }}
meas tran q find v(q_{{ state.name }}) at={{ hold_s }}
let supplypw = -{{ vdd }} * late * 1e12
let earlypw = -{{ vdd }} * early * 1e12
let clockpw = -{{ state.clock_level * vdd }} * clock * 1e12
let datapw = -{{ state.data_level * vdd }} * data * 1e12
echo "STELA LEAK state={{ state.name }} supply_pw=$&supplypw early_pw=$&earlypw clock_pw=$&clockpw data_pw=$&datapw q_v=$&q"
{% for input in state.sides -%}
meas tran side{{ loop.index0 }} find i(v{{ input.net }}) at={{ hold_s }}
let sidepw{{ loop.index0 }} = -{{ input.level * vdd }} * side{{ loop.index0 }} * 1e12
echo "STELA SIDE state={{ state.name }} pin={{ input.pin }} side_pw=$&sidepw{{ loop.index0 }}"
{% endfor -%}
{% for node in nodes -%}
meas tran node{{ loop.index0 }} find v(x{{ state.name }}.{{ node }}) at={{ hold_s }}
echo "STELA NODE state={{ state.name }} node={{ node }} volts=$&node{{ loop.index0 }}"
{% endfor -%}
echo "STELA END"
.endc
.end
