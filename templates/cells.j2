{#- cells.j2  --  device groups that the filter and its layout cells share -#}
{% macro cross_pair(k, cross) -%}
{{ k.pmos("M3a", "outp", "outn", "sa", "vdd", cross) }}
{{ k.pmos("M3b", "outn", "outp", "sb", "vdd", cross) }}
{%- endmacro %}
