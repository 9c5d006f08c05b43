* murocor: {{ cell }} {{ clear }} to outputs (clear, preset) at {{ clear }} slew {{ slew_ns }} ns (20-80%)
* copy c<a>d<b>_l<j> has {{ clock }}=<a>, {{ data }}=<b> and load j on every output
* {{ data }}=1 is captured, the side state is set, then {{ clear }} is asserted
{{ models }}
.include {{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1 klu
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VCLR {{ clear }} 0 PWL({{ clear_pwl }})
{% for s in sides %}
VCLK{{ s.name }} {{ clock }}{{ s.name }} 0 PWL({{ s.clock_pwl }})
VDATA{{ s.name }} {{ data }}{{ s.name }} 0 PWL({{ s.data_pwl }})
{% endfor %}
{% for c in copies %}
X{{ c.name }} {% for port in ports %}{{ c.nodes[port] }} {% endfor %}{{ cell }}
{% for node in c.loaded %}
C{{ node }} {{ node }} 0 {{ c.load }}p
{% endfor %}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
{% for c in copies %}
{% for e in c.meas %}
.measure tran {{ e.name }}_cell_{{ e.dir|lower }} TRIG v({{ clear }}) VAL={{ mid }} {{ clear_dir }}=1 TARG v({{ e.node }}) VAL={{ mid }} {{ e.dir }}=1
{% if e.dir == "RISE" %}
.measure tran {{ e.name }}_rise_transition TRIG v({{ e.node }}) VAL={{ lo }} RISE=1 TARG v({{ e.node }}) VAL={{ hi }} RISE=1
{% else %}
.measure tran {{ e.name }}_fall_transition TRIG v({{ e.node }}) VAL={{ hi }} FALL=1 TARG v({{ e.node }}) VAL={{ lo }} FALL=1
{% endif %}
{% endfor %}
{% endfor %}
.end
