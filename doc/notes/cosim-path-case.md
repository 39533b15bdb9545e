# d_cosim lowercases its file path

ngspice 45 lowercases the path given to d_cosim in sim_args. Under a project root with capitals the compiled logic is not found, the outputs stay at 0, and ngspice still exits 0. An unquoted path is read as an expression and stops the deck.

Fix: the function bench names a plain, lowercase library in its run folder and links it there from the .control block before the transient. Its figure also needs VALID to rise, so logic that never ran fails the row.
