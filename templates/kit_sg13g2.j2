{#- kit_sg13g2.j2  --  SG13G2 device lines of the filter schematic -#}
{% macro nmos(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_nmos w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u ng={{ dev.nf }}
{%- endmacro %}
{% macro pmos(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_pmos w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u ng={{ dev.nf }}
{%- endmacro %}
{% macro mim(name, top, bottom, cap) -%}
X{{ name }} {{ top }} {{ bottom }} cap_cmim w={{ '%g' % cap.w }}u l={{ '%g' % cap.l }}u
{%- endmacro %}
{% macro res(name, a, b, body, r) -%}
X{{ name }} {{ a }} {{ b }} {{ body }} rppd w={{ '%g' % r.w }}u l={{ '%g' % r.l }}u b=0
{%- endmacro %}
{% macro varactor(name, gate, control, body, dev) -%}
X{{ name }} {{ control }} {{ gate }} {{ control }} {{ control }} sg13_lv_pmos w={{ '%g' % dev.w }}u l={{ '%g' % dev.l }}u ng={{ dev.nf }}
{%- endmacro %}
{% macro spiral(name, a, b, sub, coil) -%}
X{{ name }} {{ a }} {{ b }} {{ sub }} inductor2 w={{ '%g' % coil.w_um }}u s={{ '%g' % coil.s_um }}u d={{ '%g' % coil.d_um }}u nr_r={{ coil.nr_r }}
{%- endmacro %}
