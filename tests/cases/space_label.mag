magic
tech sky130A
timestamp 1797709539
<< checkpaint >>
rect -630 -630 640 640
<< locali >>
rect 0 0 10 10
<< labels >>
rlabel space 100 100 110 110 6 FOO
port 1 sw
rlabel locali 0 0 10 10 1 BAR
<< end >>
