* {{ name }}: current mirror, diode IN onto OUT, {{ na }}:{{ nb }} units
* (rendered from templates/pmirror_1x2.sp.j2). Row order: {{ order }}.
* Sources and bulk at {{ supply }}; dummies with every terminal at {{ supply }}.
.subckt {{ name }} IN OUT {{ supply }}
XMA IN IN {{ supply }} {{ supply }} {{ model }} w={{ w }}u l={{ l }}u ng=1 m={{ na }}
XMB OUT IN {{ supply }} {{ supply }} {{ model }} w={{ w }}u l={{ l }}u ng=1 m={{ nb }}
XMDUM {{ supply }} {{ supply }} {{ supply }} {{ supply }} {{ model }} w={{ w }}u l={{ l }}u ng=1 m={{ ndum }}
.ends {{ name }}
