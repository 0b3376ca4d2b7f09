cpu time of a transient
V1 a 0 sin(0 1 1g)
R1 a b 1k
C1 b 0 1p
.control
tran 0.2p 40n
shell sh $ROOT/scripts/deck_cpu.sh
.endc
.end
