* murocor: {{ cell }} {{ title }}
* {{ copies | length }} copies, one a {{ unit }}: {{ values }}
{% for line in notes %}
* {{ line }}
{% endfor %}
{{ models }}
.include {{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1 klu
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for s in shared %}
V{{ s.pin }} {{ s.pin }} 0 PWL({{ s.pwl }})
{% endfor %}
{% for c in copies %}
{% for s in c.sources %}
V{{ c.name }}_{{ s.pin }} {{ c.name }}_{{ s.pin }} 0 PWL({{ s.pwl }})
{% endfor %}
X{{ c.name }} {% for port in ports %}{{ c.nodes[port] }} {% endfor %}{{ cell }}
{% for node in c.loaded %}
C{{ node }} {{ node }} 0 {{ load }}p
{% endfor %}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
{% for m in measures %}
.measure tran {{ m }}
{% endfor %}
.end
