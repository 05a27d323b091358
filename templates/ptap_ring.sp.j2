* {{ name }}: {{ kind }} guard ring, net {{ net }}, around one device finger D G S
* (rendered from templates/{{ name }}.sp.j2). The ring is a wire: the device's bulk.
.subckt {{ name }} D G S {{ net }}
XM0 D G S {{ net }} {{ model }} w=1u l=0.13u ng=1 m=1
.ends {{ name }}
