* stela {{ cell }} constraint searches {{ variant }} {{ corner }}
{% for line in described -%}
* point {{ loop.index0 }}: {{ line }}
{% endfor -%}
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
* every other input is a ramp too, altered for each run: its store level, its level after the
* store, and its level after the measured edge (the same unless it is the constrained pin)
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

* points: clock slew, data slew (s) and row; the points of a row share one relaxed reference,
* run with the row's slowest data slew and clear of its largest start guess (ps)
compose sclk values {{ points|map(attribute=0)|vector }} 0
compose sdat values {{ points|map(attribute=1)|vector }} 0
compose prow values {{ rows|vector }} 0
compose rdat values {{ row_data|vector }} 0
compose rbase values {{ row_base|vector }} 0
let npoint = {{ points|length }}
let supply = {{ vdd }}
* the store pulse and every level set before the measured edges ramp at the fastest index slew
let rf = {{ fast_s }} / 0.6
let pulsew = {{ pulse_ns }}n
let low = {{ low_ns }}n
let gap = {{ gap_ns }}n
let setlead = {{ level_ns }}n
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
let pushout = {{ 1 if criterion == "pushout" else 0 }}
let fraction = {{ pushout_fraction }}
let settle = {{ t_settle_ns }}n
let rail = {{ rail_fraction }}
let step0 = {{ step_ps }}
let leaststep = {{ least_step_ps }}
let maxbracket = {{ max_bracket }}
let maxbisect = {{ max_bisect }}
let resolution = {{ resolution_ps }}
let closeckq = {{ close_ckq_ps }}
let leastbracket = {{ least_bracket_ps }}
let agree = {{ agree_ps }}
let maxrelax = {{ max_relaxed }}
let tmax = {{ tmax_ps }}p

* start guess of every point (ps): gconst + found[ga] + found[gb] - found[gc] where the three
* are found, else gfall; found holds 0, the answers of other decks, then this deck's answers
compose gconst values {{ guess_const|vector }} 0
compose ga values {{ guess_a|vector }} 0
compose gb values {{ guess_b|vector }} 0
compose gc values {{ guess_c|vector }} 0
compose gfall values {{ guess_fall|vector }} 0
compose found values {{ known|vector }} {{ ([0] * (points|length))|vector }} 0
compose fok values {{ ([1] * (known|length))|vector }} {{ ([0] * (points|length))|vector }} 0
let nknown = {{ known|length }}
{% if listed %}
* listed offsets (ps) of every point, from tfirst[point], tcount[point] of them
compose toff values {{ listed|sum(start=[])|vector }} 0
compose tfirst values {{ listed_first|vector }} 0
compose tcount values {{ listed|map("length")|vector }} 0
{% endif %}

* state of the search
let point = 0
let row = -1
let fresh = 1
let guess = 0
let pguess = 0
let k = 0
let step = step0
let lastmiss = 0
let havemiss = 0
let phase = 0
let relaxed = 0
let ckqref = 0
let q90ref = 0
let checkref = 0
let nrelax = 0
let n = 0
let x = 0
let first = 0
let passend = 0
let passckq = 0
let failend = 0
let havepass = 0
let havefail = 0
let bracket = 0
let bisect = 0

while point < npoint
  let rc = sclk[point] / 0.6
  let rd = sdat[point] / 0.6

  * a point starts its search once its row has a reference
  if (phase = 2) & (fresh = 1)
    let fresh = 0
    let n = 0
    let havepass = 0
    let havefail = 0
    let bracket = 0
    let bisect = 0
    let guess = gfall[point]
    if (fok[ga[point]] = 1) & (fok[gb[point]] = 1) & (fok[gc[point]] = 1)
      let guess = gconst[point] + found[ga[point]] + found[gb[point]] - found[gc[point]]
    end
    let step = step0
    if havemiss = 1
      let step = max(leaststep, lastmiss / 2)
    end
{%- if listed %}
    let x = toff[tfirst[point]]
{%- else %}
    let x = guess
{%- endif %}
    let pguess = x
    let q90print = q90ref * 1e12
    echo "STELA REF point=$&point row=$&row offset_ps=$&relaxed ckq_ps=$&ckqref q90_ps=$&q90print check_ps=$&checkref status=ok"
  end

  * the reference runs take the row's slowest data slew
  let hold = thold[point]
  let captured = tcapt[point]
  let keep = tkeep[point]
  if phase < 2
    let rd = rdat[point] / 0.6
    let hold = rhold[point]
    let captured = rcapt[point]
  end

  * offset of this run (ps)
  if phase = 0
    if nrelax = 0
      let relaxed = rbase[point] + 2e12 * max(rc, rd) + 50
    end
    let x = relaxed
  end
  if phase = 1
    let x = 2 * relaxed
  end
{{ layout.run(own_store) }}
{%- if unstored %}
  let pulse = tpulse[point]
  if phase < 2
    let pulse = rpulse[point]
  end
  if pulse = 0
    alter @vclk[pwl] = [ 0 0 $&c3 0 $&c4 $&supply ]
  end
{%- endif %}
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

{{ retry.tran(method, "twin", "  ", steps=true) }}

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
      * from the start of the first measured edge, after the store has settled
      let from = min(tc - rc / 2, td - rd / 2)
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

  * reference runs of a row, doubling the relaxed offset until two runs agree
  let rowfail = 0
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
  if phase = 1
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
{%- if listed %}
  set phaseword = listed
{%- else %}
  set phaseword = bisect
  if phase = 2
    set phaseword = bracket
  end
{%- endif %}
  echo "STELA TRIAL point=$&point phase=$phaseword n=$&n offset_ps=$&x level=$&level ckq_ps=$ckqword verdict=$word"
  let done = 0
{%- if listed %}

  * next listed offset, or the next point
  let n = n + 1
  if n < tcount[point]
    let x = toff[tfirst[point] + n]
  else
    echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=listed"
    let done = 4
  end
{%- else %}
  if verdict = 1
    if (havepass = 0) | (x < passend)
      let passend = x
      let passckq = ckq
    end
    let havepass = 1
  else
    if (havefail = 0) | (x > failend)
      let failend = x
    end
    let havefail = 1
  end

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
          let x = x - step * 2 ^ (n - 1)
        else
          let x = x + step * 2 ^ (n - 1)
        end
      end
    end
  else
    let bisect = n + 1
    let n = n + 1
  end
  if phase = 3
    * a capture judged by pushout closes only once the passing end's CK-to-Q also lies within
    * closeckq of the limit, or the bracket is leastbracket wide, because near the capture
    * boundary CK-to-Q can grow by more than 8 ps a ps of offset
    let open = 1
    if passend - failend <= resolution
      let open = 0
      if (pushout = 1) & (keep = 0) & (passend - failend > leastbracket)
        if passckq < (1 + fraction) * ckqref - closeckq
          let open = 1
        end
      end
    end
    if open = 0
      let done = 1
    else
      if bisect >= maxbisect
        let done = 3
      else
        let x = (passend + failend) / 2
      end
    end
  end

  * a closed search passes its answer and its miss to the next point
  if done = 1
    * the limit that the closing rule held CK-to-Q to, for the audit, or nan where none did
    set limitword = nan
    if (pushout = 1) & (keep = 0)
      let plimit = (1 + fraction) * ckqref
      set limitword = "$&plimit"
    end
    echo "STELA POINT point=$&point pass_ps=$&passend fail_ps=$&failend bracket=$&bracket bisect=$&bisect status=closed limit_ps=$limitword"
    let lastmiss = abs(passend - pguess)
    let havemiss = 1
    let k = nknown + point
    let found[k] = passend
    let fok[k] = 1
  end
  if done = 2
    set password = nan
    set failword = nan
    if havepass = 1
      set password = "$&passend"
    end
    if havefail = 1
      set failword = "$&failend"
    end
    echo "STELA POINT point=$&point pass_ps=$password fail_ps=$failword bracket=$&bracket bisect=0 status=unclosed"
  end
  if done = 3
    echo "STELA POINT point=$&point pass_ps=$&passend fail_ps=$&failend bracket=$&bracket bisect=$&bisect status=count"
  end
  if done > 1
    let havemiss = 0
  end
{%- endif %}

  * next point, which shares the reference while it stays in the row
  if done > 0
    let point = point + 1
    let fresh = 1
    let phase = 2
    if prow[point] <> row
      let phase = 0
      let nrelax = 0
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
      echo "STELA POINT point=$&point pass_ps=nan fail_ps=nan bracket=0 bisect=0 status=noref"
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
    let havemiss = 0
  end
end
echo "STELA END"
.endc
.end
