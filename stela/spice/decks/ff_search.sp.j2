{% if general -%}
* stela {{ cell }} constraint searches {{ variant }} {{ corner }}
{% for line in described -%}
* point {{ loop.index0 }}: {{ line }}
{% endfor -%}
{% else -%}
* stela {{ cell }} {{ pin }} {{ timing_type }} {{ constraint }} q={{ state.q }} {{ state.class }} {{ variant }} {{ corner }}
{% endif -%}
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
{% if general -%}
* every other input is a ramp too, altered for each run: its store level, its level after the
* store, and its level after the measured edge (the same unless it is the constrained pin)
{% for net in inputs -%}
v{{ net }} {{ net }}_source 0 pwl(0 0 1n 0)
r{{ net }} {{ net }}_source {{ net }} 1
{% endfor -%}
{% else -%}
vdat dat_source 0 pwl(0 0 1n 0)
rdat dat_source dat 1
{% for name, level in side.items() -%}
vside_{{ name|lower }} side_{{ name|lower }} 0 {{ level * vdd }}
{% endfor -%}
{% endif -%}
xdut {{ ports|join(" ") }} {{ cell }}
cload q 0 {{ load_pf }}p

.control
set num_threads=1
option reltol={{ reltol }} abstol={{ abstol }} method={{ method }}

* points: clock slew, data slew (s); the trailing 0 keeps a one-point row a vector
compose sclk values {{ points|map(attribute=0)|vector }} 0
compose sdat values {{ points|map(attribute=1)|vector }} 0
let npoint = {{ points|length }}
let supply = {{ vdd }}
{%- if general %}
* per point: the trial's kind (1 for a hold or removal), the Q level it must leave and whether
* it is a keep, then the same for its reference run
compose thold values {{ trial_hold|vector }} 0
compose tcapt values {{ trial_captured|vector }} 0
compose tkeep values {{ trial_keep|vector }} 0
compose rhold values {{ reference_hold|vector }} 0
compose rcapt values {{ reference_captured|vector }} 0
{%- for net in inputs %}
{%- set k = loop.index0 %}
* {{ net }}: store level, level after the store, level after the measured edge; trial, then reference
compose pin{{ k }}s values {{ trial_levels[k][0]|vector }} 0
compose pin{{ k }}p values {{ trial_levels[k][1]|vector }} 0
compose pin{{ k }}f values {{ trial_levels[k][2]|vector }} 0
compose ref{{ k }}s values {{ reference_levels[k][0]|vector }} 0
compose ref{{ k }}p values {{ reference_levels[k][1]|vector }} 0
compose ref{{ k }}f values {{ reference_levels[k][2]|vector }} 0
{%- endfor %}
let captured = 0
let keep = 0
let hold = 0
{%- if unstored %}
* per point, 1 where a clock pulse stores the value and 0 where the asserted clear stores it
compose tpulse values {{ trial_pulse|vector }} 0
compose rpulse values {{ reference_pulse|vector }} 0
let pulse = 1
{%- endif %}
let v0 = 0
let v1 = 0
let v2 = 0
{%- else %}
let store = {{ state.q }}
let before = {{ before }}
let after = {{ after }}
let captured = {{ captured }}
let keep = {{ 1 if state.class == "keep" else 0 }}
let hold = {{ 1 if kind == "hold" else 0 }}
{%- endif %}
let pushout = {{ 1 if criterion == "pushout" else 0 }}
let fraction = {{ pushout_fraction }}
let settle = {{ t_settle_ns }}n
let rail = {{ rail_fraction }}
let start = {{ start_ps }}
let step0 = {{ step_ps }}
let maxbracket = {{ max_bracket }}
let maxbisect = {{ max_bisect }}
let resolution = {{ resolution_ps }}
let agree = {{ agree_ps }}
let maxrelax = {{ max_relaxed }}
let tmax = {{ tmax_ps }}p
{% if starts %}
* start guess of every point (ps)
compose sguess values {{ starts|vector }} 0
{% endif %}
{% if listed %}
* listed offsets (ps) of every point, from tfirst[point], tcount[point] of them
compose toff values {{ listed|sum(start=[])|vector }} 0
compose tfirst values {{ listed_first|vector }} 0
compose tcount values {{ listed|map("length")|vector }} 0
{% endif %}

* state of the search
let point = 0
let guess = start
let phase = 0
let relaxed = 0
let ckqref = 0
let q90ref = 0
let nrelax = 0
let n = 0
let x = 0
let first = 0
let passend = 0
let failend = 0
let havepass = 0
let havefail = 0
let bracket = 0
let bisect = 0

while point < npoint
  let rc = sclk[point] / 0.6
  let rd = sdat[point] / 0.6
{%- if general %}
  let hold = thold[point]
  let captured = tcapt[point]
  let keep = tkeep[point]
  if phase < 2
    let hold = rhold[point]
    let captured = rcapt[point]
  end
{%- endif %}

  * offset of this run (ps)
{% if starts %}
  if (phase = 0) & (nrelax = 0)
    let guess = sguess[point]
  end
{% endif %}
  if phase = 0
    if nrelax = 0
      let relaxed = abs(guess) + 2e12 * max(rc, rd) + 50
    end
    let x = relaxed
  end
  if phase = 1
    let x = 2 * relaxed
  end
{%- if not general %}

  * stored value, and reference runs capture from the opposite value
  let qinit = store
  if phase < 2
    let qinit = 1 - captured
  end
{%- endif %}

  * timing layout: store edge, data move to its level before the edge, measured edge
  let ts = 0.1n
  let tfall = ts + rc + 1n
  let tb = ts + rc / 2 + 1n
  let offset = x * 1e-12
  let lead = offset
  if hold = 1
    let lead = -offset
  end
  let ca = max(tfall + rc + 0.5n, tb + rd + 0.2n) + rc / 2
  let cb = tb + rd + 0.2n + rd / 2 + lead
  let tc = max(ca, cb)
  let td = tc - lead
  let tstop = max(tc, td) + rc + rd + 3n
  if phase > 1
    let tstop = max(max(tc, td) + q90ref, tc + rc / 2) + settle
  end
  let twin = tstop
  let tstop = tstop + 0.05n

  let c1 = ts + rc
  let c2 = tfall + rc
  let c3 = tc - rc / 2
  let c4 = tc + rc / 2
  alter @vclk[pwl] = [ 0 0 $&ts 0 $&c1 $&supply $&tfall $&supply $&c2 0 $&c3 0 $&c4 $&supply ]
{%- if general and unstored %}
  let pulse = tpulse[point]
  if phase < 2
    let pulse = rpulse[point]
  end
  if pulse = 0
    alter @vclk[pwl] = [ 0 0 $&c3 0 $&c4 $&supply ]
  end
{%- endif %}
{%- if general %}
  let b1 = tb + rd
  let d1 = td - rd / 2
  let d2 = td + rd / 2
{%- for net in inputs %}
{%- set k = loop.index0 %}
  let v0 = pin{{ k }}s[point] * supply
  let v1 = pin{{ k }}p[point] * supply
  let v2 = pin{{ k }}f[point] * supply
  if phase < 2
    let v0 = ref{{ k }}s[point] * supply
    let v1 = ref{{ k }}p[point] * supply
    let v2 = ref{{ k }}f[point] * supply
  end
  alter @v{{ net }}[pwl] = [ 0 $&v0 $&tb $&v0 $&b1 $&v1 $&d1 $&v1 $&d2 $&v2 ]
{%- endfor %}
{%- else %}
  let v0 = qinit * supply
  let v1 = before * supply
  let v2 = after * supply
  let b1 = tb + rd
  let d1 = td - rd / 2
  let d2 = td + rd / 2
  alter @vdat[pwl] = [ 0 $&v0 $&tb $&v0 $&b1 $&v1 $&d1 $&v1 $&d2 $&v2 ]
{%- endif %}

{{ retry.tran(method, "twin", "  ") }}

  * judge: level at the window end first, edges only after a right level
  let mtq = -1
  let mt90 = -1
  let mpeak = -1
  let mlevel = -1
  meas tran mlevel find v(q) at=$&twin
  if mlevel < -0.5
    echo "STELA ABORT point=$&point offset_ps=$&x"
  end
  let level = mlevel
  let right = 0
  if captured = 1
    if level > (1 - rail) * supply
      let right = 1
    end
  else
    if level < rail * supply
      let right = 1
    end
  end
  let judgekeep = keep
  if phase < 2
    let judgekeep = 0
  end
  if right = 1
    if judgekeep = 0
      meas tran mtq when v(q)={{ vdd / 2 }} cross=last
      if captured = 1
        meas tran mt90 when v(q)={{ 0.9 * vdd }} cross=last
      else
        meas tran mt90 when v(q)={{ 0.1 * vdd }} cross=last
      end
    else
      let from = min(tc, td) - max(rc, rd)
      if captured = 1
        meas tran mpeak min v(q) from=$&from to=$&twin
        if mpeak < (1 - rail) * supply
          let right = 0
        end
      else
        meas tran mpeak max v(q) from=$&from to=$&twin
        if mpeak > rail * supply
          let right = 0
        end
      end
    end
  end
  let ckq = -1
  if mtq > 0
    let ckq = (mtq - tc) * 1e12
  end
  let q90 = -1
  if mt90 > 0
    let q90 = mt90 - tc
  end
  set vx = "$&x"
  set vlevel = "$&level"
  set vckq = "$&ckq"
  set vq90 = "$&q90"
  set vright = "$&right"
  destroy all
  let x = $vx
  let level = $vlevel
  let ckq = $vckq
  let q90 = $vq90
  let right = $vright

  * reference runs, doubling the relaxed offset until two runs agree
  if phase = 0
    let ckqref = ckq
    let q90ref = q90
    if (right = 0) | (ckq < 0)
      let nrelax = nrelax + 1
      if nrelax > maxrelax
        echo "STELA REF point=$&point offset_ps=$&x ckq_ps=nan q90_ps=nan check_ps=nan status=fail"
        echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=noref"
        let point = point + 1
        let nrelax = 0
      else
        let relaxed = 2 * relaxed
      end
    else
      let phase = 1
    end
  else
  if phase = 1
    let same = 0
    if (right = 1) & (ckq > 0)
      if abs(ckq - ckqref) <= agree
        let same = 1
      end
    end
    if same = 1
      let q90print = q90ref * 1e12
      echo "STELA REF point=$&point offset_ps=$&relaxed ckq_ps=$&ckqref q90_ps=$&q90print check_ps=$&ckq status=ok"
      let phase = 2
      let n = 0
      let x = guess
      let nrelax = 0
    else
      let nrelax = nrelax + 1
      if nrelax > maxrelax
        echo "STELA REF point=$&point offset_ps=$&relaxed ckq_ps=$&ckqref q90_ps=nan check_ps=$&ckq status=fail"
        echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=noref"
        let point = point + 1
        let nrelax = 0
        let phase = 0
      else
        let relaxed = 2 * relaxed
        let phase = 0
      end
    end
  else

  * trials
  let verdict = right
  if (right = 1) & (pushout = 1) & (keep = 0)
    if (ckq < 0) | (ckq > (1 + fraction) * ckqref)
      let verdict = 0
    end
  end
  set word = fail
  if verdict = 1
    set word = pass
  end
  set ckqword = nan
  if ckq > 0
    set ckqword = "$&ckq"
  end
{% if listed %}
  set phaseword = listed
{% else %}
  set phaseword = bisect
  if phase = 2
    set phaseword = bracket
  end
{% endif %}
  echo "STELA TRIAL point=$&point phase=$phaseword n=$&n offset_ps=$&x level=$&level ckq_ps=$ckqword verdict=$word"
{% if listed %}

  * next listed offset, or the next point
  let n = n + 1
  if n < tcount[point]
    let x = toff[tfirst[point] + n]
  else
    echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=listed"
    let point = point + 1
    let phase = 0
    let nrelax = 0
    let n = 0
  end
{% else %}
  if verdict = 1
    if (havepass = 0) | (x < passend)
      let passend = x
    end
    let havepass = 1
  else
    if (havefail = 0) | (x > failend)
      let failend = x
    end
    let havefail = 1
  end

  let done = 0
  if phase = 2
    if n = 0
      let first = verdict
    end
    let bracket = n
    if (havepass = 1) & (havefail = 1)
      let phase = 3
      let n = 0
    else
      if n >= maxbracket
        let done = 2
      else
        let n = n + 1
        if first = 1
          let x = x - step0 * 2 ^ (n - 1)
        else
          let x = x + step0 * 2 ^ (n - 1)
        end
      end
    end
  else
    let bisect = n + 1
    let n = n + 1
  end
  if phase = 3
    if passend - failend <= resolution
      let done = 1
    else
      if bisect >= maxbisect
        let done = 3
      else
        let x = (passend + failend) / 2
      end
    end
  end

  if done > 0
    if done = 1
      echo "STELA POINT point=$&point pass_ps=$&passend fail_ps=$&failend bracket=$&bracket bisect=$&bisect status=closed"
      let guess = passend
    end
    if done = 2
      echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=$&bracket bisect=0 status=unclosed"
      let guess = start
    end
    if done = 3
      echo "STELA POINT point=$&point pass_ps=$&passend fail_ps=$&failend bracket=$&bracket bisect=$&bisect status=count"
      let guess = start
    end
    let point = point + 1
    let phase = 0
    let nrelax = 0
    let havepass = 0
    let havefail = 0
    let bracket = 0
    let bisect = 0
    let n = 0
  end
{% endif %}
  end
  end
end
echo "STELA END"
.endc
.end
