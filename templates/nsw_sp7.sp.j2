* {{ name }}: NMOS switch between A and B, {{ n }} x {{ w }} um, gate G, bulk VSS
* (rendered from templates/{{ name }}.sp.j2).
.subckt {{ name }} A B G VSS
XMN A G B VSS sg13_lv_nmos w={{ w }}u l={{ l }}u ng=1 m={{ n }}
.ends {{ name }}
