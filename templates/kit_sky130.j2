{#- kit_sky130.j2  --  SKY130 device lines of the filter schematic -#}
{% macro diffusion(dev) -%}
{%- if dev.ad is defined %} ad={{ '%.4g' % dev.ad }} as={{ '%.4g' % dev.as_ }} pd={{ '%.4g' % dev.pd }} ps={{ '%.4g' % dev.ps }}{% endif -%}
{%- endmacro %}
{% macro nmos(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__nfet_01v8 W={{ '%g' % dev.w }} L={{ '%g' % dev.l }} nf={{ dev.nf }}{{ diffusion(dev) }}
{%- endmacro %}
{% macro pmos(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.model | default('sky130_fd_pr__pfet_01v8') }} W={{ '%g' % dev.w }} L={{ '%g' % dev.l }} nf={{ dev.nf }}{{ diffusion(dev) }}
{%- endmacro %}
{% macro mim(name, top, bottom, cap) -%}
X{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 W={{ '%g' % cap.w }} L={{ '%g' % cap.l }}
{%- endmacro %}
{% macro res(name, a, b, body, r) -%}
X{{ name }} {{ a }} {{ b }} {{ body }} sky130_fd_pr__res_high_po W={{ '%g' % r.w }} L={{ '%g' % r.l }}
{%- endmacro %}
{# inversion-mode NMOS varactor: gate on the tank, drain and source at the
   control, body at the substrate; the kit's cap_var_lvt is not used because
   its charge expression overflows cosh while ngspice sets up some decks #}
{% macro varactor(name, gate, control, body, dev) -%}
X{{ name }} {{ control }} {{ gate }} {{ control }} {{ body }} sky130_fd_pr__nfet_01v8 W={{ '%g' % dev.w }} L={{ '%g' % dev.l }} nf={{ dev.nf }}
{%- endmacro %}
{% macro spiral(name, a, b, sub, coil) -%}
R{{ name }} {{ a }} {{ b }} sky130_fd_pr__res_generic_m5 W={{ '%g' % coil.marker_w_um }} L={{ '%g' % coil.marker_um }}
{%- endmacro %}
