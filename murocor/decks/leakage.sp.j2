* murocor: {{ cell }} leakage, one copy a state, each on its own supply
* each copy stores its Q, then takes its state, and its supply current is averaged from {{ avg_from }} ns
{{ models }}
.include {{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1 klu
.temp {{ temp }}
VSS VSS 0 0
{% for s in states %}
* state {{ s.name }}: {{ s.when }}
VDD{{ s.name }} VDD{{ s.name }} 0 {{ vdd }}
{% for p in s.sources %}
V{{ s.name }}_{{ p.pin }} {{ s.name }}_{{ p.pin }} 0 PWL({{ p.pwl }})
{% endfor %}
X{{ s.name }} {% for port in ports %}{{ s.nodes[port] }} {% endfor %}{{ cell }}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
{% for s in states %}
.measure tran {{ s.name }}_idd AVG i(VDD{{ s.name }}) FROM={{ avg_from }}n TO={{ stop_ns }}n
{% for o in s.outputs %}
.measure tran {{ s.name }}_{{ o }} FIND v({{ s.name }}_{{ o }}) AT={{ stop_ns }}n
{% endfor %}
{% endfor %}
.end
