{% include "ptap_ring.sp.j2" %}
