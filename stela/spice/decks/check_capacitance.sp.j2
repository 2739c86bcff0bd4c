* stela {{ cell }} pin capacitance against a known capacitor {{ variant }} {{ corner }}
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
vdat dat_source 0 pwl(0 0 1n 0)
rdat dat_source dat 1
{% for name, level in side.items() -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
xdut {{ ports|join(" ") }} {{ cell }}
cload q 0 {{ load_f }}

* each known capacitor follows its pin's waveform from a source of its own
vrefclk refclk_source 0 pwl(0 0 1n 0)
rrefclk refclk_source refclk 1
vrefdat refdat_source 0 pwl(0 0 1n 0)
rrefdat refdat_source refdat 1
crefclk refclk 0 {{ reference_f }}
crefdat refdat 0 {{ reference_f }}

.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}

let supply = {{ vdd }}
let r = {{ slew_s }} / 0.6
let hold = {{ high_ns }}n
let tmax = {{ tmax_ps }}p
let tail = {{ tail_ns }}n
let lead = {{ lead_ns }}n

* edge 0 stores 0, D pulses in its high phase, and edge c finds D low again
let ts = 0.1n
let a1 = ts + r
let a2 = a1 + hold
let a3 = a2 + r
let tc = a3 + hold
let c1 = tc + r
let c2 = c1 + hold
let c3 = c2 + r
let dr = a1 + hold / 4
let dr1 = dr + r
let df = a1 + hold / 2
let df1 = df + r
alter @vclk[pwl] = [ 0 0 $&ts 0 $&a1 $&supply $&a2 $&supply $&a3 0 $&tc 0 $&c1 $&supply $&c2 $&supply $&c3 0 ]
alter @vrefclk[pwl] = [ 0 0 $&ts 0 $&a1 $&supply $&a2 $&supply $&a3 0 $&tc 0 $&c1 $&supply $&c2 $&supply $&c3 0 ]
alter @vdat[pwl] = [ 0 0 $&dr 0 $&dr1 $&supply $&df $&supply $&df1 0 ]
alter @vrefdat[pwl] = [ 0 0 $&dr 0 $&dr1 $&supply $&df $&supply $&df1 0 ]
let tstop = c3 + 2 * tail
{{ retry.tran(method, "tstop", "") }}

* source current integrated over each swing and its tail
let jcr = tc - lead
let jcf = c2 - lead
let jdr = dr - lead
let jdf = df - lead
let kcr = c1 + tail
let kcf = c3 + tail
let kdr = dr1 + tail
let kdf = df1 + tail
meas tran clkrise integ i(vclk) from=$&jcr to=$&kcr
meas tran clkfall integ i(vclk) from=$&jcf to=$&kcf
meas tran refclkrise integ i(vrefclk) from=$&jcr to=$&kcr
meas tran refclkfall integ i(vrefclk) from=$&jcf to=$&kcf
meas tran datrise integ i(vdat) from=$&jdr to=$&kdr
meas tran datfall integ i(vdat) from=$&jdf to=$&kdf
meas tran refdatrise integ i(vrefdat) from=$&jdr to=$&kdr
meas tran refdatfall integ i(vrefdat) from=$&jdf to=$&kdf
meas tran qpeak max v(q) from=$&jdr to=$&tstop

let slewps = {{ slew_s }} * 1e12
let referenceff = {{ reference_f }} * 1e15
let clockrise = clkrise * 1e15
let clockfall = clkfall * 1e15
let clockriseref = refclkrise * 1e15
let clockfallref = refclkfall * 1e15
let datarise = datrise * 1e15
let datafall = datfall * 1e15
let datariseref = refdatrise * 1e15
let datafallref = refdatfall * 1e15
echo "STELA SETUP vdd=$&supply slew_ps=$&slewps reference_ff=$&referenceff q_peak=$&qpeak"
echo "STELA CHARGE pin={{ clock }} edge=rise cell_fc=$&clockrise reference_fc=$&clockriseref"
echo "STELA CHARGE pin={{ clock }} edge=fall cell_fc=$&clockfall reference_fc=$&clockfallref"
echo "STELA CHARGE pin={{ data }} edge=rise cell_fc=$&datarise reference_fc=$&datariseref"
echo "STELA CHARGE pin={{ data }} edge=fall cell_fc=$&datafall reference_fc=$&datafallref"
echo "STELA END"
.endc
.end
