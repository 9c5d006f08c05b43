* murocor: {{ cell }} clock-to-Q at {{ clock }} slew {{ slew_ns }} ns (20-80%), one copy a load
* copy l<j> carries load j on every output
* {{ data }}=1 is captured on the first {{ clock }} rise and {{ data }}=0 on the second
{{ models }}
.include {{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1 klu
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VCLR {{ clear }} 0 PWL({{ clear_pwl }})
VDATA {{ data }} 0 PWL({{ data_pwl }})
VCLK {{ clock }} 0 PWL({{ clock_pwl }})
{% for c in copies %}
X{{ c.name }} {% for port in ports %}{{ c.nodes[port] }} {% endfor %}{{ cell }}
{% for node in c.loaded %}
C{{ node }} {{ node }} 0 {{ c.load }}p
{% endfor %}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
{% for c in copies %}
{% for e in c.meas %}
.measure tran {{ e.name }}_cell_{{ e.dir|lower }} TRIG v({{ clock }}) VAL={{ mid }} RISE={{ e.clock_rise }} TARG v({{ e.node }}) VAL={{ mid }} {{ e.dir }}=1
{% if e.dir == "RISE" %}
.measure tran {{ e.name }}_rise_transition TRIG v({{ e.node }}) VAL={{ lo }} RISE=1 TARG v({{ e.node }}) VAL={{ hi }} RISE=1
{% else %}
.measure tran {{ e.name }}_fall_transition TRIG v({{ e.node }}) VAL={{ hi }} FALL=1 TARG v({{ e.node }}) VAL={{ lo }} FALL=1
{% endif %}
{% endfor %}
{% endfor %}
.end
