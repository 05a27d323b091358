* {{ name }}: transmission gate between A and B (rendered from templates/{{ name }}.sp.j2).
* NMOS {{ nn }} x {{ wn }} um, gate CK, bulk VSS; PMOS {{ np }} x {{ wp }} um, gate CKB, bulk VDD.
.subckt {{ name }} A B CK CKB VDD VSS
XMN A CK B VSS sg13_lv_nmos w={{ wn }}u l={{ l }}u ng=1 m={{ nn }}
XMP A CKB B VDD sg13_lv_pmos w={{ wp }}u l={{ l }}u ng=1 m={{ np }}
.ends {{ name }}
