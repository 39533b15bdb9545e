# Icarus co-simulation hung at start-up

One function run of the sign-off (ss, 1.4 V, 0 C, extracted core, with eight other runs loading the machine) stopped after its operating point and used no CPU for 12 minutes. Both threads of ngspice waited on condition variables, the main one in ivlng's step() and the other in run_vvp(). The Icarus shim starts the VVP thread while the SPICE thread holds a mutex, and the VVP thread signals back without holding that mutex, so a signal sent before the SPICE thread waits is lost. The race needs the SPICE thread to be descheduled between starting the thread and waiting, which a loaded machine makes likely.

Fix: the logic is compiled by Verilator through ngspice's vlnggen, whose shim runs in the SPICE thread. The wrapper already packs the ports into one input and one output vector, which the Verilator shim needs because it orders ports by name. The function bench then gave 0 errors at ss_cold and at 1.4 V, 0 C (`signoff sim signoff/wta.toml function --corner ss_cold`, extracted core).
