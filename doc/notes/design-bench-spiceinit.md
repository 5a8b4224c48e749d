# Parallel design runs lost their .spiceinit

Two design runs in one folder each rewrote its .spiceinit while the other ngspice was starting. One
run then read an empty file, lost ngbehavior=hsa and failed on a model name (loop_margin.py) or on
the bias subcircuit (loop_lock.py). master_corners.py and loop_margin.py now write the file once
before their threads start, and loop_lock.py gives every run its own folder.
