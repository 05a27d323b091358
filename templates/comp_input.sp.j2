{# =============================================================================
   comp_input.sp.j2
   Input pair and tail of the comparator
   ========================================================================= -#}
{% include "comp_pair.sp.j2" %}
