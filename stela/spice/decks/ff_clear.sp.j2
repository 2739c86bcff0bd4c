* stela {{ cell }} {{ related_pin }} to {{ pin }} {{ timing_type }} delay {{ variant }} {{ corner }}
{% import "retry.j2" as retry with context -%}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ gmin }}

vvdd vdd 0 {{ vdd }}
* each ramp reaches its pin through 1 ohm, because an ideal source on the pin aborts
* transients at the ramp's corners (Timestep too small on the source's branch)
vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 1
{% for net in inputs -%}
v{{ net }} {{ net }}_source 0 pwl(0 0 1n 0)
r{{ net }} {{ net }}_source {{ net }} 1
{% endfor -%}
xdut {{ ports|join(" ") }} {{ cell }}
cload q 0 1f

.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}

* points: input slew (s), output load (F), side state; the trailing 0 keeps a one-point row a vector
compose slews values {{ points|map(attribute=0)|vector }} 0
compose loads values {{ points|map(attribute=1)|vector }} 0
* per point: the clock's level after the store, then each other input's store level and level after it
compose clkside values {{ clock_levels|vector }} 0
{% for net in inputs %}
{% set k = loop.index0 -%}
compose pin{{ k }}s values {{ store_levels[k]|vector }} 0
compose pin{{ k }}p values {{ side_levels[k]|vector }} 0
{% endfor %}
let npoint = {{ points|length }}
let supply = {{ vdd }}
let tmax = {{ tmax_ps }}p
let point = 0
let v0 = 0
let v1 = 0

while point < npoint
  let r = slews[point] / 0.6
  let cl = loads[point]
  alter cload = $&cl

  * store {{ stored }} with one clock pulse, set the other inputs to their side levels, then the
  * clock to its side level, then {{ related_pin }} moves to {{ asserted }} at ta and back at tb.
  * ta comes {{ settle_ns }} ns after the clock's last move, so that Q sits at its rail at the
  * largest load, because a clear that starts short of the rail crosses 50 % early.
  let ts = 0.1n
  let a1 = ts + r
  let a2 = a1 + 1n
  let a3 = a2 + r
  let tside = a3 + 0.5n
  let s1 = tside + r
  let c1 = s1 + 0.5n
  let c2 = c1 + r
  let ta = c2 + {{ settle_ns }}n
  let ta1 = ta + r
  let tb = ta1 + {{ high_ns }}n
  let tb1 = tb + r
  let tq = tb1 + {{ high_ns }}n
  let vc = clkside[point] * supply
  alter @vclk[pwl] = [ 0 0 $&ts 0 $&a1 $&supply $&a2 $&supply $&a3 0 $&c1 0 $&c2 $&vc ]
{% for net in inputs %}
{% set k = loop.index0 %}
  let v0 = pin{{ k }}s[point] * supply
  let v1 = pin{{ k }}p[point] * supply
{% if net == moved %}
  let vr = {{ asserted }} * supply
  alter @v{{ net }}[pwl] = [ 0 $&v0 $&tside $&v0 $&s1 $&v1 $&ta $&v1 $&ta1 $&vr $&tb $&vr $&tb1 $&v1 ]
{% else %}
  alter @v{{ net }}[pwl] = [ 0 $&v0 $&tside $&v0 $&s1 $&v1 ]
{% endif %}
{% endfor %}
  let tstop = tq + 0.1n
{{ retry.tran(method, "tq", "  ", steps=true) }}

  * Q before the move, delay at 50 % and slew from {{ slew_upper }} to {{ slew_lower }} % of the {{ pin }} {{ edge }}
  let mbefore = -1
  let mafter = -1
  let md = -1
  let m1 = -1
  let m2 = -1
  let tx = ta + r / 2
  meas tran mbefore find v(q) at=$&ta
  meas tran mafter find v(q) at=$&tb
{% if edge == "fall" %}
  meas tran md when v(q)={{ vdd * out_fall / 100 }} fall=1 td=$&ta
  meas tran m1 when v(q)={{ vdd * slew_upper / 100 }} fall=1 td=$&ta
  meas tran m2 when v(q)={{ vdd * slew_lower / 100 }} fall=1 td=$&ta
{% else %}
  meas tran md when v(q)={{ vdd * out_rise / 100 }} rise=1 td=$&ta
  meas tran m1 when v(q)={{ vdd * slew_lower / 100 }} rise=1 td=$&ta
  meas tran m2 when v(q)={{ vdd * slew_upper / 100 }} rise=1 td=$&ta
{% endif %}
  let slewps = slews[point] * 1e12
  let loadff = cl * 1e15
  let dly = (md - tx) * 1e12
  let tr = (m2 - m1) * 1e12
  if (md < 0) | (m1 < 0) | (m2 < 0) | (mbefore < 0) | (mafter < 0)
    echo "STELA ASYNC point=$&point slew_ps=$&slewps load_ff=$&loadff status=noedge"
  else
    echo "STELA ASYNC point=$&point slew_ps=$&slewps load_ff=$&loadff before_v=$&mbefore after_v=$&mafter delay_ps=$&dly transition_ps=$&tr status=ok"
  end
  destroy all
  let point = point + 1
end
echo "STELA END"
.endc
.end
