input stand-in, a known load across the pads behind the deck's own port
vport srcp srcn dc 0 ac 1
rportp srcp inp 50
rportn srcn inn 50
* the one tie to ground carries no current
rground srcn 0 1k

* r and c_series in series, c_shunt across both
rload inp series {r}
cseries series inn {c_series}
cshunt inp inn {c_shunt}
