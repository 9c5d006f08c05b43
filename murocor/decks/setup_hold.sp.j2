* murocor: {{ cell }} {{ kind }} of {{ data }} ({{ data }} {{ edge }}) against {{ clock }}'s rise:
* {{ data }} slew {{ dslew_ns }} ns, {{ clock }} slew {{ cslew_ns }} ns (20-80%), every output at {{ load }} pF.
* One copy a skew: the copy's {{ data }} edge reaches 50% at the {{ clock }} edge's 50% point
* {{ "minus" if kind == "setup" else "plus" }} its skew. A copy passes when its {{ out }} ends at the
* captured level and has crossed 50% by {{ t_check_ns }} ns (the relaxed clock-to-Q plus 10%).
{{ models }}
.include {{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VCLR {{ clear }} 0 PWL({{ clear_pwl }})
VCLK {{ clock }} 0 PWL({{ clock_pwl }})
{% for c in copies %}
VD{{ c.name }} {{ c.name }}_{{ data }} 0 PWL({{ c.data_pwl }})
X{{ c.name }} {% for port in ports %}{{ c.nodes[port] }} {% endfor %}{{ cell }}
{% for node in c.loaded %}
C{{ node }} {{ node }} 0 {{ load }}p
{% endfor %}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
{% for c in copies %}
.measure tran {{ c.name }}_end FIND v({{ c.out_node }}) AT={{ t_end_ns }}n
.measure tran {{ c.name }}_chk FIND v({{ c.out_node }}) AT={{ t_check_ns }}n
{% endfor %}
.end
