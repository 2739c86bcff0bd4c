* stela check {{ cell }} {{ pin }} {{ timing_type }} {{ constraint }} state {{ number }} q={{ state.q }} {{ state.class }} on {{ reference }} {{ corner }}
{% import "retry.j2" as retry with context -%}
{% import "layout.j2" as layout with context -%}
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
cload q 0 {{ load_pf }}p

.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}
save v(q)

* points: clock slew, data slew (s), row, and the trial offsets (ps) of each; a row shares one
* relaxed reference, run with its slowest data slew and clear of its largest written value (ps)
compose sclk values {{ points|map(attribute=0)|vector }} 0
compose sdat values {{ points|map(attribute=1)|vector }} 0
compose prow values {{ rows|vector }} 0
compose rdat values {{ row_data|vector }} 0
compose rbase values {{ row_base|vector }} 0
compose toff values {{ offsets|sum(start=[])|vector }} 0
compose tfirst values {{ first|vector }} 0
compose tcount values {{ offsets|map("length")|vector }} 0
let npoint = {{ points|length }}
let supply = {{ vdd }}

* the store pulse and every level set before the measured edges ramp at the fastest index slew
let rf = {{ fast_s }} / 0.6
let pulsew = {{ pulse_ns }}n
let low = {{ low_ns }}n
let gap = {{ gap_ns }}n
let setlead = {{ level_ns }}n

* the trial's kind (1 for a hold or removal), the Q level it must leave, whether it is a keep
* and whether a clock pulse stores the value (0 where the asserted clear does), then the same
* for the reference run
let thold = {{ trial.hold }}
let tcapt = {{ trial.captured }}
let keep = {{ trial.keep }}
let rhold = {{ trial.reference.hold }}
let rcapt = {{ trial.reference.captured }}
let tpulse = {{ trial.pulse }}
let rpulse = {{ trial.reference.pulse }}
let hold = thold
let captured = tcapt
let pulse = tpulse
let v0 = 0
let v1 = 0
let v2 = 0
let settle = {{ t_settle_ns }}n
let rail = {{ rail_fraction }}
let agree = {{ agree_ps }}
let maxrelax = {{ max_relaxed }}
let tmax = {{ tmax_ps }}p

let point = 0
let row = -1
let fresh = 1
let phase = 0
let nrelax = 0
let n = 0
let x = 0
let relaxed = 0
let ckqref = 0
let q90ref = 0
let checkref = 0

while point < npoint
  let rc = sclk[point] / 0.6
  let rd = sdat[point] / 0.6

  * a point's trials start once its row has a reference
  if (phase = 2) & (fresh = 1)
    let fresh = 0
    let n = 0
    let q90print = q90ref * 1e12
    echo "STELA REF point=$&point row=$&row offset_ps=$&relaxed ckq_ps=$&ckqref q90_ps=$&q90print check_ps=$&checkref status=ok"
  end

  * the reference runs take the row's slowest data slew
  let hold = thold
  let captured = tcapt
  let pulse = tpulse
  if phase < 2
    let rd = rdat[point] / 0.6
    let hold = rhold
    let captured = rcapt
    let pulse = rpulse
  end

  * offset: relaxed run, its check at twice the offset, then the listed trials
  if phase = 0
    if nrelax = 0
      let relaxed = rbase[point] + 2e12 * max(rc, rd) + 50
    end
    let x = relaxed
  end
  if phase = 1
    let x = 2 * relaxed
  end
  if phase = 2
    let x = toff[tfirst[point] + n]
  end
{{ layout.run() }}
  if pulse = 0
    alter @vclk[pwl] = [ 0 0 $&c3 0 $&c4 $&supply ]
  end
{%- for net in inputs %}
{%- set k = loop.index0 %}
  * {{ net }}: store level, level after the store, level after the measured edge
  let v0 = {{ trial.levels[k][0] }} * supply
  let v1 = {{ trial.levels[k][1] }} * supply
  let v2 = {{ trial.levels[k][2] }} * supply
  if phase < 2
    let v0 = {{ trial.reference.levels[k][0] }} * supply
    let v1 = {{ trial.reference.levels[k][1] }} * supply
    let v2 = {{ trial.reference.levels[k][2] }} * supply
  end
  alter @v{{ net }}[pwl] = [ 0 $&v0 $&tb $&v0 $&b1 $&v1 $&d1 $&v1 $&d2 $&v2 ]
{%- endfor %}

{{ retry.tran(method, "twin", "  ", steps=true) }}

  * raw observations only, judged outside the deck
  let mlevel = -1
  let mt50 = -1
  let mt90 = -1
  let mlow = -1
  let mhigh = -1
  meas tran mlevel find v(q) at=$&twin
  if mlevel < -0.5
    echo "STELA ABORT point=$&point offset_ps=$&x"
  end
  let right = 0
  if captured = 1
    if mlevel > (1 - rail) * supply
      let right = 1
    end
  else
    if mlevel < rail * supply
      let right = 1
    end
  end
  let edge = 1
  if (phase = 2) & (keep = 1)
    let edge = 0
  end
  if (right = 1) & (edge = 1)
    meas tran mt50 when v(q)={{ vdd / 2 }} cross=last
    if captured = 1
      meas tran mt90 when v(q)={{ 0.9 * vdd }} cross=last
    else
      meas tran mt90 when v(q)={{ 0.1 * vdd }} cross=last
    end
  end
  if phase = 2
    * from the start of the first measured edge, after the store has settled
    let from = min(tc - rc / 2, td - rd / 2)
    meas tran mlow min v(q) from=$&from to=$&twin
    meas tran mhigh max v(q) from=$&from to=$&twin
  end
  let ckq = -1
  if mt50 > 0
    let ckq = (mt50 - tc) * 1e12
  end
  let q90 = -1
  if mt90 > 0
    let q90 = mt90 - tc
  end
  set vx = "$&x"
  set vlevel = "$&mlevel"
  set vlow = "$&mlow"
  set vhigh = "$&mhigh"
  set vckq = "$&ckq"
  set vq90 = "$&q90"
  set vright = "$&right"
  destroy all
  let x = $vx
  let level = $vlevel
  let qlow = $vlow
  let qhigh = $vhigh
  let ckq = $vckq
  let q90 = $vq90
  let right = $vright

  let rowfail = 0
  if phase = 2
    set ckqword = nan
    if ckq > 0
      set ckqword = "$&ckq"
    end
    echo "STELA CHECK point=$&point n=$&n offset_ps=$&x level=$&level ckq_ps=$ckqword low=$&qlow high=$&qhigh"
    let n = n + 1
    if n >= tcount[point]
      echo "STELA DONE point=$&point status=ok"
      * the next point shares the reference while it stays in the row
      let point = point + 1
      let fresh = 1
      if prow[point] <> row
        let phase = 0
        let nrelax = 0
      end
    end
  else

  * reference runs of a row, doubling the relaxed offset until two runs agree
  if phase = 0
    let ckqref = ckq
    let q90ref = q90
    if (right = 0) | (ckq < 0)
      let nrelax = nrelax + 1
      let relaxed = 2 * relaxed
    else
      let phase = 1
    end
    if nrelax > maxrelax
      let rowfail = 1
    end
  else
    let same = 0
    let checkref = ckq
    if (right = 1) & (ckq > 0)
      if abs(ckq - ckqref) <= agree
        let same = 1
      end
    end
    if same = 1
      let row = prow[point]
      let phase = 2
      let nrelax = 0
    else
      let nrelax = nrelax + 1
      let relaxed = 2 * relaxed
      let phase = 0
      if nrelax > maxrelax
        let rowfail = 1
      end
    end
  end
  end

  * a row whose reference fails fails every point of the row by name
  if rowfail = 1
    let failed = prow[point]
    let more = 1
    while more = 1
      echo "STELA REF point=$&point row=$&failed offset_ps=$&relaxed ckq_ps=nan q90_ps=nan check_ps=nan status=fail"
      echo "STELA DONE point=$&point status=noref"
      let point = point + 1
      let more = 0
      if point < npoint
        if prow[point] = failed
          let more = 1
        end
      end
    end
    let row = -1
    let phase = 0
    let nrelax = 0
    let fresh = 1
  end
end
echo "STELA END"
.endc
.end
