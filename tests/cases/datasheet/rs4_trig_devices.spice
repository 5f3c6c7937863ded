* rs4_trig, extracted by Magic through signoff extract, with 16 esd devices from the stick file added by duneclamp.ownextract
* rs4_trig, extracted by Magic
.subckt rs4_trig vdd vss iovdd iovss bias
Xd1 iovdd vdd vss diodevss_2kv
.ends rs4_trig
