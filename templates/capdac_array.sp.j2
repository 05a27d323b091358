* capdac_array: the {{ n }}-bit redundant JS capacitor array, {{ caps|length }} units
* (rendered from templates/capdac_array.sp.j2; the dummy ring is shorted to VSS and not listed)
.subckt capdac_array {{ ports|join(' ') }}
{% for c in caps -%}
XC{{ loop.index0 }} {{ c.top }} {{ c.bot }} cap_cmim w={{ w }}u l={{ l }}u
{% endfor -%}
.ends capdac_array
