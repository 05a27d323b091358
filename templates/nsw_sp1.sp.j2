{% include "nsw_sp7.sp.j2" %}
