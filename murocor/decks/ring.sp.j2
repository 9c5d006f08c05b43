* murocor: {{ sensor }}, {{ stages }}-stage ring of {{ stage }} at {{ vdd }} V: {{ what }}
* Frequency at the full-swing node of {{ "every stage" if probes|length > 1 else "stage 0" }}: {{ settle }} period{{ "s" if settle != 1 }} dropped, then {{ count }} counted
* as one span between VDD/2 rising crossings at each node; the period is the mean over the nodes.
* Time step {{ step_ps }} ps, a tenth or less of the stage delay. The run ends at the last counted
* crossing (autostop); a ring that has not reached it by {{ stop_ns }} ns, {{ window }} times the
* nominal ring's time, has no frequency.
{{ models }}
{{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1 autostop
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
{% for k in range(stages) %}
XS{{ k }} {% for port in ports %}{{ {"in": "n%d" % k, "out": "n%d" % ((k + 1) % stages), "VDD": "VDD", "VSS": "VSS"}[port] }} {% endfor %}{{ stage_of[k] }}
{% endfor %}
.ic v(n0)=0
.tran {{ step_ps }}p {{ stop_ns }}n
{% for probe in probes %}
.measure tran span{{ loop.index0 }} TRIG v({{ probe }}) VAL={{ mid }} RISE={{ settle + 1 }} TARG v({{ probe }}) VAL={{ mid }} RISE={{ settle + count + 1 }}
{% endfor %}
.end
