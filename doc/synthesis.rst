Synthesis with Yosys
====================

Every library that ``umfit run`` publishes is used by Yosys to map a small combinational design, ``parity_compare`` (``umfit/sta/parity_compare.v``), once with the whole library and once more for each cell that this mapping leaves out. Every mapped netlist is then proved equivalent to the design, with each cell's function taken from the kit's Verilog models, so every cell of the library appears in at least one netlist that is proved. ``umfit synth LIB [LIB ...]`` does the same for any Liberty file.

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

The design needs the inversion, NAND, NOR and XOR functions of the ring cells. clkinv_4 has the function of inv_1 at more than twice its area, so amap does not choose it from the whole library, and it is brought into a mapping of its own with inv_1 marked ``dont_use``.

Mapping
-------

Each library is mapped in a folder of its own under build/synth/, which holds links to the design, the library and the kit's Verilog models, and Yosys runs ``umfit/sta/map.ys`` there, rendered with the cells that the mapping must not use (none for the whole library):

.. code-block:: none

   read_verilog design.v
   hierarchy -check -auto-top
   synth -flatten -auto-top
   dfflibmap -liberty library.lib
   abc -liberty library.lib [-dont_use CELL ...] -script +strash;&get,-n;&fraig,-x;&put;dch,-f;amap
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

Every cell in a proved netlist
------------------------------

A cell that the mapping with the whole library leaves out would have its function judged by nothing, since the proof sees only the cells of the netlist. So each cell that no mapping has used yet is brought into a mapping of its own, in build/synth/LIBRARY/cells/CELL/. The cells that can stand in for it are the other cells of the library with the same function. Functions are compared as truth tables of the library's ``function`` attributes, read with liberty-parser, under every order of the inputs, so ``!(A&B)`` and ``(A2 A1)'`` are one function. These cells are marked ``dont_use`` (``abc -dont_use``), and the design is mapped and proved as with the whole library. The library fails, naming the cell, where that mapping still leaves the cell out, where no other cell has its function and the whole library's mapping leaves it out, and where the cell has no output function. A mapping that uses a cell marked ``dont_use`` fails too. ``summary.json`` gives each mapping's cells excluded and cell counts, and ``umfit synth`` prints a line for each mapping.

For the written libraries this takes one more mapping, clkinv_4 with inv_1 marked ``dont_use``, which places 21 clkinv_4 where the whole library's mapping has 21 inv_1. The cases of ``tests/test_synth.py`` give these outcomes, with the cell counts that a run of the same libraries printed on 2026-12-22:

.. list-table::
   :header-rows: 1

   * - library
     - mappings
     - outcome
   * - the committed tt_025C_1v80 sample
     - whole library; inv_1 marked ``dont_use`` for clkinv_4
     - passes, each of the five cells in a proved netlist
   * - the sample with nor2_2's function ``!(A&B)``
     - whole library (38 inv_1, 43 nand2_1, 15 xor2_1, proved); nand2_1 marked ``dont_use`` for nor2_2 (35 inv_1, 40 nor2_2, 17 xor2_1)
     - refused by the second proof: at ``a`` = 218 and ``b`` = 233 the mapped ``equal`` reads 1 where the design gives 0
   * - the sample with clkinv_4's function ``A``
     - whole library, without clkinv_4
     - refused: no other cell has the function of a buffer, and no mapping uses clkinv_4
   * - inv_1, nor2_2 and xor2_1 with nand2_1 and a nand2_4 of 1000 um2
     - whole library; nand2_1 marked ``dont_use`` for nand2_4, which builds each NAND from nor2_2 and inverters
     - refused, naming nand2_4

The proof covers this much. Each mapped netlist gives the design's outputs for every input with the kit's models of the cells that it holds, and every cell of a library that passes is held by one of them. A cell's function that differs from the kit's model is caught where the difference reaches an output of the design for some input, as nor2_2's NAND function is above. A cell placed only where its inputs never take the values on which the two functions differ would pass. Pin capacitance, timing, power and every other attribute of the cells take no part in the proof.

Results
-------

``umfit run`` maps the design with each of the seven libraries of the CI sample and prints one line for each mapping, and a budget line for all of them with the count of mappings proved. In the CI run of commit c3fa232, held to 2 cores, the 14 mappings and proofs of the seven libraries took 9 s together, two for each library.

.. include:: synthesis_tables.rst
