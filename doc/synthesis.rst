Synthesis with Yosys
====================

Every library that ``umfit run`` publishes is used by Yosys to map a small combinational design, ``parity_compare`` (``umfit/sta/parity_compare.v``). The mapped netlist is then proved equivalent to the design, with each cell's function taken from the kit's Verilog models, so a wrong function in a written library is caught. ``umfit synth LIB [LIB ...]`` does the same for any Liberty file.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``a[7:0]``, ``b[7:0]``
     - input
     - two words
   * - ``parity``
     - output
     - parity of all 16 bits, a tree of XOR
   * - ``equal``
     - output
     - ``a == b``
   * - ``greater``
     - output
     - ``a > b``, unsigned

The design needs the inversion, NAND, NOR and XOR functions of the ring cells. clkinv_4 has the function of inv_1 at more than twice its area, so amap does not choose it.

Mapping
-------

Each library is mapped in a folder of its own under build/synth/, which holds links to the design, the library and the kit's Verilog models, and Yosys runs ``umfit/sta/map.ys`` there:

.. code-block:: none

   read_verilog design.v
   hierarchy -check -auto-top
   synth -flatten -auto-top
   dfflibmap -liberty library.lib
   abc -liberty library.lib -script +strash;&get,-n;&fraig,-x;&put;dch,-f;amap
   opt_clean
   tee -q -o stat.json stat -json -liberty library.lib
   rename -top mapped
   write_verilog -noattr -noexpr mapped.v

ABC maps with ``amap``, which chooses cells by function and area. The default script ends in ``&nf``, which needs a buffer, and crashes with a segmentation fault on a library without one, as it does on the kit's own tt_025C_1v80 library restricted to the five ring cells. ``map``, the other delay mapper, derives a delay for every input pin, and aborts (``Abc_SclProduceGenlibStr``: assertion ``Delay > 0``) because the written libraries time only the ring input A of nand2_1, nor2_2 and xor2_1. In a probe outside the project, ``map`` mapped the design without error with a copy of the tt_025C_1v80 library whose B arcs were copies of its A arcs. Until the side inputs are characterised (``project:side-input-arcs`` in signoff/pending) the libraries carry the same functions and areas at every corner, so all seven give the same netlist.

The mapped netlist must hold only cells of the library: a cell type that the library does not name, such as an internal ``$_DFF_P_`` of a design with a register, fails and is named with its count. A register already stops ``dfflibmap``, because the libraries hold no flip-flop. The area that ``stat`` reports must equal the sum of the cells' areas in the library within 1 ppm, and every cell of the library must have a positive area, because Yosys takes a missing one as zero.

Any warning that Yosys prints fails the run, naming the library. ABC's own warnings are printed with each library's line and are not judged. For these libraries ABC warns that it finds no buffer, which ``amap`` does not need. Every Yosys run gets an empty ``TMPDIR`` of its own, because Yosys 0.69 caches each library's ABC form there under a key made of its path alone, and reuses it while the cache is no older than the library to the second.

Equivalence
-----------

``umfit/sta/equiv.ys`` reads the design again as the reference, and the mapped netlist with the kit's ``sky130_fd_sc_hd.v`` read with ``FUNCTIONAL`` defined, so each cell is flattened into the kit's gate-level model and nothing of the library under test is used. ``miter -equiv`` joins the two, and ``sat -verify -prove trigger 0`` proves with a SAT solver that no input sets them apart. Only "SAT proof finished - no model found: SUCCESS!" passes. A model found fails and prints the inputs and the outputs that differ, and any other end is taken as undecided and fails. A mapped cell that the kit's Verilog does not define fails before the proof.

A test library (``tests/cases/synth/nor2_nand.lib``) whose nor2_2 carries the function of a NAND, with no nand2_1, is mapped with nor2_2 in place of every NAND and then refused: at ``a`` = 218 and ``b`` = 233 the mapped ``equal`` reads 1 where the design gives 0.

Results
-------

``umfit run`` maps the design with each of the seven libraries of the CI sample and prints one line for each, and a budget line for all of them. In the CI run of commit adefe67 the seven mappings and proofs took 10 s together.

.. include:: synthesis_tables.rst
