pulse of 100 uA, 2 ns at half height
i1 0 a pwl(0 0 1n 0 1.05n 100u 3n 100u 3.05n 0 5n 0)
vmeter a b 0
r1 b 0 1k
.control
tran 50p 5n
wrdata pulse.txt i(vmeter)
.endc
.end
