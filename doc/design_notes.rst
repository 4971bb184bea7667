Design notes
============

Each entry is a design failure met while building arkspread, with its cause and its fix.

Driver duty cycle
-----------------

The first driver, with every stage at a P/N width ratio of 2.2, gave 35% duty at the 0.4 pF load
at tt when fed from a kit inverter. Two causes added up. The kit inverter that stood for the DCO
buffer gave only 43.7% itself, and each stage of the chain pulled the high time down further,
because the PMOS side was too weak for the loads. The bench now feeds the driver a 50% clock
through 100 Ohm, so the deck judges the driver alone, and every stage uses a P/N ratio of 2.7.
Scratch runs then gave 52.2% at tt, 49.1% at ss_hot and 53.2% at ff_cold (ratio 2.6; 2.7 was
chosen between 2.6 and 3.0, which gave 51.1%, 46.3% and 52.4%).

Behavioural DCO start
---------------------

The first Verilog-A DCO integrated its phase on an internal node that only a capacitor held, so
the operating point was singular and ngspice fell back to source stepping. The model now ties that
node to ground through its output resistance at time zero only, and integrates from there.
