{% macro tran(method, need, pad="", steps=false) -%}
{#- A deck's second text (stela/spice/deck.py, render_twice) sets exact_stop: ngspice gave up on the
    last step of some runs, 8e-23 s short of tstop, which the relative margin of the first text
    reads as a finished run. -#}
{{ pad }}* the run ends on a 10 ps grid, so that tran is given exactly tstop
{{ pad }}let tstop = ceil(tstop / 10p) * 10p
{{ pad }}tran 1p $&tstop 0 $&tmax
{%- if steps %}
{{ pad }}let steps = length(time)
{{ pad }}echo "STELA TRAN steps=$&steps"
{%- endif %}

{{ pad }}* a run that gives up before {{ need }} is run once more, with the gear method and half
{{ pad }}* the step, and one that gives up later still holds every time that is measured
{{ pad }}let reached = time[length(time) - 1]
{{ pad }}if reached < {{ need }}
{{ pad }}  echo "STELA RETRY reached=$&reached"
{{ pad }}  let tretry = tmax / 2
{{ pad }}  option method=gear
{{ pad }}  tran 1p $&tstop 0 $&tretry
{%- if steps %}
{{ pad }}  let steps = length(time)
{{ pad }}  echo "STELA TRAN steps=$&steps"
{%- endif %}
{{ pad }}  option method={{ method }}
{{ pad }}  let reached = time[length(time) - 1]
{{ pad }}  if reached < {{ need }}
{{ pad }}    echo "STELA ABORT reached=$&reached"
{{ pad }}  end
{{ pad }}end
{{ pad }}if (reached >= {{ need }}) & ({{ "reached < tstop" if exact_stop | default(false) else "reached < tstop * (1 - 1e-12)" }})
{{ pad }}  echo "STELA LATE reached=$&reached"
{{ pad }}end
{%- endmacro %}
