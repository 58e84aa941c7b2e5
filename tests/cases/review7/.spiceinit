* one thread per ngspice run (architecture, section 9)
set num_threads=1
