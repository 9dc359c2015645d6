* COLUMN LINE
* Pi model of one pixel column: 1 pF, 2 kOhm, 1 pF. far is the end held by the column supply.
.subckt column line far vss
xcnear line vss cap_cmim w=25.8u l=25.8u
xrline line far vss rppd w=1u l=7.5u
xcfar far vss cap_cmim w=25.8u l=25.8u
.ends column

* EIGHT COLUMNS AT 1.5 V
* Each sink current is read at its own port as i(v.XNAME.vmK).
.subckt columns col0 col1 col2 col3 col4 col5 col6 col7 vss
vcolumn column_src vss 1.5
rcolumn column_src far 10
vm0 line0 col0 0
vm1 line1 col1 0
vm2 line2 col2 0
vm3 line3 col3 0
vm4 line4 col4 0
vm5 line5 col5 0
vm6 line6 col6 0
vm7 line7 col7 0
xline0 line0 far vss column
xline1 line1 far vss column
xline2 line2 far vss column
xline3 line3 far vss column
xline4 line4 far vss column
xline5 line5 far vss column
xline6 line6 far vss column
xline7 line7 far vss column
.ends columns
