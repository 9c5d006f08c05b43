* murocor {{ sensor }}: {{ stages }}-stage ring of {{ stage }} at {{ vdd }} V, {{ what }}
* spanK: {{ count }} period{{ "s" if count != 1 }} at the full-swing node of stage K after {{ settle }} dropped
{% if running %}
* starts from the nominal ring's running state, taken when stage 0's node falls through VDD/2
{% endif %}
* a ring without every span by {{ stop_ns }} ns ({{ window }} times the nominal ring's time) has stopped
{{ models }}
{{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1 autostop
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for k in range(stages) %}
XS{{ k }} {% for port in ports %}{{ {"in": "n%d" % k, "out": "n%d" % ((k + 1) % stages), "VDD": "VDD", "VSS": "VSS"}[port] }} {% endfor %}{{ stage_of[k] }}
{% endfor %}
{% for ic in ics %}
.ic {{ ic }}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
{% for probe in probes %}
.measure tran span{{ loop.index0 }} TRIG v({{ probe }}) VAL={{ mid }} RISE={{ settle + 1 }} TARG v({{ probe }}) VAL={{ mid }} RISE={{ settle + count + 1 }}
{% endfor %}
{% for node in state %}
.measure tran state{{ loop.index0 }} FIND v({{ node }}) WHEN v({{ probes[0] }})={{ mid }} FALL={{ state_edge }}
{% endfor %}
.end
