steady-state defaults for the tolerance tests
.param iload=0.1
.param duty=0.5
.param cout=100n
.end
