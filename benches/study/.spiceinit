* one thread per ngspice run, so that runs side by side share the cores evenly
set num_threads=1
