Code register design failures
=============================

The notes below record circuits and benches of ``dll_codereg`` that did not
work, with the cause and the fix. Runs are schematic runs of the ``codereg``
bench deck (``benches/codereg.py``) unless a note says otherwise.

1. Supply node lost on the register instance
--------------------------------------------

Every internal node of the block sat at 0 V and no line ever moved. ngspice
printed a top-level node named ``{vdd}``. The instance line of ``dll_codereg``
has 125 nodes, and ngspice replaces any token past about the hundredth that
matches a ``.param`` name by the parameter, so the node ``vdd`` became a new
floating node. The signoff header defines ``.param vdd``. A 102-port test
subcircuit shows the same with no project cell involved, while 100 ports work.
The bench now names its supply node ``vpwr``. Any deck that instantiates
``dll_codereg`` (``dll_core`` included) must connect its supply through a node
whose name is not a parameter.

2. Slow master window at ss_hot
-------------------------------

The first two-latch version failed with 58 errors at tt and 366 at ss_hot.
The master enable ``mb`` rose through a 1.0 um pmos into about 80 fF, so the
master closed some 300 ps after clk180 fell and took d and upd changes that
arrive just after the CLK0 edge. Group 13 then captured a word that came
without upd. The clk180 pmos of the master NAND is now 4.0 um and the ``m``
inverter has a 2.0 um nmos, which brought both corners to 0 errors.

3. q24 slave shut too late
--------------------------

With the master fixed, q24 lines still changed about 150 ps after clk180 fell
at tt. The ``g24`` enable took 700 ps to close after clk90 fell, because the
NAND3 pmos was 1.0 um, while the master opened three inverters after the same
edge and sent the next word into the q24 slave during the busy quarter of cells
2 and 4. The clk90 pmos of the NAND3 is now 3.0 um and the ``g24`` inverter
nmos 2.0 um, so the slave is shut well before the master opens.

4. Slave write too weak against its keeper
------------------------------------------

In the first version the slaves took up to 500 ps at tt to write a one. The
minimum pass gate in series with the master output could hardly overcome a
keeper nmos of 0.42/1.0 um. The keeper nmos is now 0.42/2.0 um, the slave pass
pmos 1.28 um and the master output pmos 2.0 um.

5. Bench run time
-----------------

The first bench, with eight reference periods a control cycle, eleven cycles
and a 5 ps step, was stopped by signoff after ten minutes without a figure.
About 100 s of every run goes to ngspice's subcircuit expansion, which grows
faster than linearly with the device count (25 kit buffers 1 s, 100 buffers
18 s, 200 buffers 59 s). The bench now runs six control cycles of three periods
at a 20 ps step, which keeps every behaviour of an eight-period cycle (the
second and later captures of a word repeat the first).
