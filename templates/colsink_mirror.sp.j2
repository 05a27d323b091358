* {{ name }}: NMOS mirror of IBIAS onto COL with power-down switches
* (rendered from templates/colsink_mirror.sp.j2). Row order: {{ order }}, then MSD MSO MG MP.
* PD high: MSD and MSO open the diode and output legs at their sources, MG opens the
* mirror gate and MP parks the output gate NG at VSS. PDB is the complement of PD.
* Bulk: the ptap ring, VSS.
.subckt {{ name }} IBIAS COL PD PDB VSS
XMD IBIAS IBIAS SD VSS sg13_lv_nmos w={{ wm }}u l={{ lm }}u ng=1 m={{ na }}
XMO COL NG SO VSS sg13_lv_nmos w={{ wm }}u l={{ lm }}u ng=1 m={{ nb }}
XMDUM VSS VSS VSS VSS sg13_lv_nmos w={{ wm }}u l={{ lm }}u ng=1 m=2
XMSD SD PDB VSS VSS sg13_lv_nmos w={{ wsw }}u l={{ lsw }}u ng=1 m=1
XMSO SO PDB VSS VSS sg13_lv_nmos w={{ wsw }}u l={{ lsw }}u ng=1 m=1
XMG IBIAS PDB NG VSS sg13_lv_nmos w={{ wg }}u l={{ lsw }}u ng=1 m=1
XMP NG PD VSS VSS sg13_lv_nmos w={{ wg }}u l={{ lsw }}u ng=1 m=1
.ends {{ name }}
