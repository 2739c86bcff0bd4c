* stela {{ cell }} {{ related_pin }} to {{ pin }} clear check {{ variant }} {{ corner }}
{% import "retry.j2" as retry with context -%}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ gmin }}

vvdd vdd 0 {{ vdd }}
* each ramp reaches its pin through 1 ohm, because an ideal source on the pin aborts
* transients at the ramp's corners (Timestep too small on the source's branch)
{% for input in inputs -%}
v{{ input.net }} {{ input.net }}_source 0 pwl({{ input.pwl }})
r{{ input.net }} {{ input.net }}_source {{ input.net }} 1
{% endfor -%}
xdut {{ ports|join(" ") }} {{ cell }}
cload q 0 {{ load_pf }}p

.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}
* the hold runs to hundreds of thousands of steps, so only the two measured nets are kept
save v(q) v({{ moved }})

let supply = {{ vdd }}
let tmax = {{ tmax_ps }}p
let tedge = {{ edge_ns }}n
let twin = {{ window_ns }}n
let tstop = twin + 50p
{{ retry.tran(method, "twin", "", steps=true) }}

* A measure keeps seven digits of a time, which at 640 ns are whole tenths of a ps, so the delay
* and the transition are measured as differences (trig and targ). One that finds nothing keeps its -1.
let qbefore = -1
let qend = -1
let delay = -1
let transition = -1
meas tran qbefore find v(q) at=$&tedge
meas tran qend find v(q) at=$&twin
meas tran delay trig v({{ moved }}) val={{ '%g' | format(vdd * in_fall / 100) }} fall=1 td=$&tedge targ v(q) val={{ '%g' | format(vdd * out_fall / 100) }} fall=1 td=$&tedge
meas tran transition trig v(q) val={{ '%g' | format(vdd * slew_upper / 100) }} fall=1 td=$&tedge targ v(q) val={{ '%g' | format(vdd * slew_lower / 100) }} fall=1 td=$&tedge

let delayps = -1
let transitionps = -1
if delay > 0
  let delayps = delay * 1e12
end
if transition > 0
  let transitionps = transition * 1e12
end
echo "STELA CLEAR hold_ns={{ hold_ns }} ramp_ns={{ ramp_ns }} load_pf={{ load_pf }} q_before_v=$&qbefore q_end_v=$&qend delay_ps=$&delayps transition_ps=$&transitionps"
echo "STELA END"
.endc
.end
