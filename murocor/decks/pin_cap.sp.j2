* murocor: {{ cell }} input pin capacitance, one copy a pin, {{ slew_ns }} ns ramps (20-80%)
* <copy>_q_rise and _q_fall integrate the pin source's current over each edge and {{ settle_ns }} ns after it
{{ models }}
.include {{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1 klu
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for c in copies %}
* copy {{ c.name }}: pin {{ c.pin }} switches; {{ c.side_text }}
{% for p in c.sources %}
V{{ c.name }}_{{ p.pin }} {{ c.name }}_{{ p.pin }} 0 PWL({{ p.pwl }})
{% endfor %}
X{{ c.name }} {% for port in ports %}{{ c.nodes[port] }} {% endfor %}{{ cell }}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
{% for c in copies %}
.measure tran {{ c.name }}_q_rise INTEG i(V{{ c.name }}_{{ c.pin }}) FROM={{ c.rise_from }}n TO={{ c.rise_to }}n
.measure tran {{ c.name }}_q_fall INTEG i(V{{ c.name }}_{{ c.pin }}) FROM={{ c.fall_from }}n TO={{ c.fall_to }}n
{% endfor %}
.end
