* murocor {{ stage }} chain: {{ n }} stages at {{ vdd }} V, each loaded by the next as in the ring
* d_a, d_b: stage {{ first }} to stage {{ last }} after a rising and a falling input edge
{{ models }}
{{ netlist }}
.options num_threads=1 reltol=1e-4 trtol=1
.temp {{ temp }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VIN n0 0 PWL(0 0 {{ t_edge }}n 0 {{ t_edge + 0.05 }}n {{ vdd }} {{ t_back }}n {{ vdd }} {{ t_back + 0.05 }}n 0)
{% for k in range(n) %}
XS{{ k }} {% for port in ports %}{{ {"in": "n%d" % k, "out": "n%d" % (k + 1), "VDD": "VDD", "VSS": "VSS"}[port] }} {% endfor %}{{ stage }}
{% endfor %}
.tran {{ step_ps }}p {{ stop_ns }}n
.measure tran d_a TRIG v({{ probe_first }}) VAL={{ mid }} {{ dir_first }}=1 TARG v({{ probe_last }}) VAL={{ mid }} {{ dir_last }}=1
.measure tran d_b TRIG v({{ probe_first }}) VAL={{ mid }} {{ dir_first_b }}=1 TARG v({{ probe_last }}) VAL={{ mid }} {{ dir_last_b }}=1
.end
