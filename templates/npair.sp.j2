{% include "comp_pair.sp.j2" %}
