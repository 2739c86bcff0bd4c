* stela {{ cell }} {{ clock }} to {{ output }} energy over a whole cycle {{ variant }} {{ corner }}
{% import "retry.j2" as retry with context -%}
.lib "{{ models }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ gmin }}

* two copies on one clock, each with its own supply, data source and load
* each ramp reaches its pins through 1 ohm, because an ideal source on a pin aborts
* transients at the ramp's corners (Timestep too small on the source's branch)
vclk clk_source 0 pwl(0 0 1n 0)
rclk clk_source clk 1
{% for name, level in side.items() -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
{% for run in runs -%}
vvdd_{{ run.name }} vdd_{{ run.name }} 0 {{ vdd }}
vdat_{{ run.name }} dat_{{ run.name }}_source 0 pwl(0 0 1n 0)
rdat_{{ run.name }} dat_{{ run.name }}_source dat_{{ run.name }} 1
x{{ run.name }} {{ run.ports|join(" ") }} {{ cell }}
cload_{{ run.name }} q_{{ run.name }} 0 {{ load_f }}
{% endfor %}
.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}

let supply = {{ vdd }}
let r = {{ slew_s }} / 0.6
let hold = {{ high_ns }}n
let tmax = {{ tmax_ps }}p
let step = {{ extension_ns }}n
let settle = {{ settle_fj }}e-15
let most = {{ max_extensions }}

* edge 0 stores 0, then the toggle run captures 1 at edge a and 0 at edge b
let period = 2 * r + 2 * hold
let t0 = 0.1n
let ta = t0 + period
let tb = ta + period
let p1 = t0 + r
let p2 = p1 + hold
let p3 = p2 + r
let a1 = ta + r
let a2 = a1 + hold
let a3 = a2 + r
let b1 = tb + r
let b2 = b1 + hold
let b3 = b2 + r
alter @vclk[pwl] = [ 0 0 $&t0 0 $&p1 $&supply $&p2 $&supply $&p3 0 $&ta 0 $&a1 $&supply $&a2 $&supply $&a3 0 $&tb 0 $&b1 $&supply $&b2 $&supply $&b3 0 ]

* D moves only in the low phases, where each of its edges flips the master
* latch in both runs. A D edge in the high phase would leave the toggle run's
* master to flip at the falling clock edge instead, an energy that no D, CLK
* or Q table of the library holds.
let d1 = p3 + hold / 4
let d1e = d1 + r
let d2 = a3 + hold / 4
let d2e = d2 + r
let d3 = p3 + hold * 3 / 4
let d3e = d3 + r
alter @vdat_toggle[pwl] = [ 0 0 $&d1 0 $&d1e $&supply $&d2 $&supply $&d2e 0 ]
alter @vdat_quiet[pwl] = [ 0 0 $&d1 0 $&d1e $&supply $&d3 $&supply $&d3e 0 ]

* Window from the high phase of edge 0, leakage over the stretch just before
* it. The transient still carries tens of nA of settling current there, far
* above the DC leakage, but both runs share that stretch, so it drops out of
* their difference.
let w0 = p1 + hold / 2
let l0 = w0 - {{ leakage_ns }}n
let wend = b3 + step
let tstop = wend + (most + 1) * step
{{ retry.tran(method, "tstop", "") }}

meas tran leaktoggle avg i(vvdd_toggle) from=$&l0 to=$&w0
meas tran leakquiet avg i(vvdd_quiet) from=$&l0 to=$&w0

* extend the window by one step until neither run's energy, less leakage,
* moves by more than the settle limit over one more step
let extensions = 0
let closed = 0
while (closed = 0) & (extensions <= most)
  let wnext = wend + step
  meas tran etoggle integ i(vvdd_toggle) from=$&w0 to=$&wend
  meas tran etnext integ i(vvdd_toggle) from=$&w0 to=$&wnext
  meas tran equiet integ i(vvdd_quiet) from=$&w0 to=$&wend
  meas tran eqnext integ i(vvdd_quiet) from=$&w0 to=$&wnext
  let movetoggle = abs(supply * ((etnext - etoggle) - leaktoggle * step))
  let movequiet = abs(supply * ((eqnext - equiet) - leakquiet * step))
  if (movetoggle < settle) & (movequiet < settle)
    let closed = 1
  else
    let wend = wnext
    let extensions = extensions + 1
  end
end

* supply energy drawn over the window, and the leakage share of it
let span = wend - w0
meas tran qt integ i(vvdd_toggle) from=$&w0 to=$&wend
meas tran qq integ i(vvdd_quiet) from=$&w0 to=$&wend
let togglefj = -supply * qt * 1e15
let quietfj = -supply * qq * 1e15
let leaktogglefj = -supply * leaktoggle * span * 1e15
let leakquietfj = -supply * leakquiet * span * 1e15

* the sequence itself: Q up after edge a and down after edge b, quiet run flat
let qup = -1
let qdown = -1
meas tran qup when v(q_toggle)={{ vdd / 2 }} rise=1 td=$&w0
meas tran qdown when v(q_toggle)={{ vdd / 2 }} fall=1 td=$&w0
meas tran qpeak max v(q_quiet) from=$&w0 to=$&wend
meas tran qendtoggle find v(q_toggle) at=$&wend
meas tran qendquiet find v(q_quiet) at=$&wend

let startns = w0 * 1e9
let endns = wend * 1e9
let edgea = ta * 1e9
let edgeb = tb * 1e9
let upns = qup * 1e9
let downns = qdown * 1e9
let slewps = {{ slew_s }} * 1e12
let loadff = {{ load_f }} * 1e15
echo "STELA SETUP vdd=$&supply slew_ps=$&slewps load_ff=$&loadff edge_a_ns=$&edgea edge_b_ns=$&edgeb"
echo "STELA WINDOW start_ns=$&startns end_ns=$&endns extensions=$&extensions closed=$&closed"
echo "STELA ENERGY run=toggle supply_fj=$&togglefj leakage_fj=$&leaktogglefj"
echo "STELA ENERGY run=quiet supply_fj=$&quietfj leakage_fj=$&leakquietfj"
echo "STELA OUTPUT run=toggle up_ns=$&upns down_ns=$&downns end_v=$&qendtoggle"
echo "STELA OUTPUT run=quiet peak_v=$&qpeak end_v=$&qendquiet"
echo "STELA END"
.endc
.end
