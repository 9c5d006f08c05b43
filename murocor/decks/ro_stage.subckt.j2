{% set x = "x" if (npass or ppass) else "out" %}
* murocor ring-oscillator stage {{ name }}: {{ about }}
* an inverter (in -> {{ x }}){{ ", a series NMOS pass device (x -> out, gate at VDD)" if npass }}{{ ", a weak always-on PMOS pull-up on out" if pullup }}{{ ", a series PMOS pass device (x -> out, gate at VSS)" if ppass }}{{ ", a weak always-on NMOS pull-down on out" if pulldown }}{{ ", an NMOS-switched MOS capacitor on %s" % x if nload }}{{ ", a PMOS-switched MOS capacitor on %s" % x if pload }}

.subckt {{ name }} in out VDD VSS
XN0 {{ x }} in VSS VSS sg13_lv_nmos w={{ inv.wn }}n l=130n ng=1 ad={{ inv.adn }} as={{ inv.adn }} pd={{ inv.pdn }} ps={{ inv.pdn }} m=1
XP0 {{ x }} in VDD VDD sg13_lv_pmos w={{ inv.wp }}n l=130n ng=1 ad={{ inv.adp }} as={{ inv.adp }} pd={{ inv.pdp }} ps={{ inv.pdp }} m=1
{% if npass %}
XN3 x VDD out VSS sg13_lv_nmos w={{ npass.w }}n l={{ npass.l }}n ng=1 ad={{ npass.ad }} as={{ npass.ad }} pd={{ npass.pd }} ps={{ npass.pd }} m=1
{% endif %}
{% if pullup %}
XP3 out VSS VDD VDD sg13_lv_pmos w={{ pullup.w }}n l={{ pullup.l }}n ng=1 ad={{ pullup.ad }} as={{ pullup.ad }} pd={{ pullup.pd }} ps={{ pullup.pd }} m=1
{% endif %}
{% if ppass %}
XP4 x VSS out VDD sg13_lv_pmos w={{ ppass.w }}n l={{ ppass.l }}n ng=1 ad={{ ppass.ad }} as={{ ppass.ad }} pd={{ ppass.pd }} ps={{ ppass.pd }} m=1
{% endif %}
{% if pulldown %}
XN4 out VDD VSS VSS sg13_lv_nmos w={{ pulldown.w }}n l={{ pulldown.l }}n ng=1 ad={{ pulldown.ad }} as={{ pulldown.ad }} pd={{ pulldown.pd }} ps={{ pulldown.pd }} m=1
{% endif %}
{% if nload %}
XN1 {{ x }} VDD nsw VSS sg13_lv_nmos w={{ nload.w_sw }}n l={{ nload.l_sw }}n ng=1 ad={{ nload.ad }} as={{ nload.ad }} pd={{ nload.pd }} ps={{ nload.pd }} m=1
XN2 VSS nsw VSS VSS sg13_lv_nmos w={{ nload.w_cap }}n l={{ nload.l_cap }}n ng=1 ad={{ nload.adc }} as={{ nload.adc }} pd={{ nload.pdc }} ps={{ nload.pdc }} m=1
{% endif %}
{% if pload %}
XP1 {{ x }} VSS psw VDD sg13_lv_pmos w={{ pload.w_sw }}n l={{ pload.l_sw }}n ng=1 ad={{ pload.ad }} as={{ pload.ad }} pd={{ pload.pd }} ps={{ pload.pd }} m=1
XP2 VDD psw VDD VDD sg13_lv_pmos w={{ pload.w_cap }}n l={{ pload.l_cap }}n ng=1 ad={{ pload.adc }} as={{ pload.adc }} pd={{ pload.pdc }} ps={{ pload.pdc }} m=1
{% endif %}
.ends
