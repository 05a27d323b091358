* {{ name }}: differential pair, common centroid, a dummy at each end
* (rendered from templates/{{ name }}.sp.j2). Row order: {{ order }}.
* A: gate INP, drain DP; B: gate INN, drain DN; sources at TAIL; bulk at {{ supply }}.
{% if tail %}* Tail: gate CLK, drain TAIL, source {{ supply }}.
{% endif %}.subckt {{ name }} {{ ports }}
XMA DP INP TAIL {{ supply }} {{ model }} w={{ w }}u l={{ l }}u ng=1 m={{ n }}
XMB DN INN TAIL {{ supply }} {{ model }} w={{ w }}u l={{ l }}u ng=1 m={{ n }}
XMDUM {{ supply }} {{ supply }} {{ supply }} {{ supply }} {{ model }} w={{ w }}u l={{ l }}u ng=1 m=2
{% if tail %}XMT TAIL CLK {{ supply }} {{ supply }} {{ model }} w={{ tw }}u l={{ tl }}u ng=1 m={{ nt }}
{% endif %}.ends {{ name }}
