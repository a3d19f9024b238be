(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "chain")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "chain")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in lead1/A (0.0000::0.0000))
    (INTERCONNECT lead1/Y lead2/A (0.0000::0.0000))
    (INTERCONNECT lead2/Y s1/A (0.0000::0.0000))
    (INTERCONNECT load1/Y load2/A (0.0000::0.0000))
    (INTERCONNECT load2/Y out (0.0000::0.0000))
    (INTERCONNECT s1/Y s2/A (0.0000::0.0000))
    (INTERCONNECT s10/Y s11/A (0.0000::0.0000))
    (INTERCONNECT s11/Y load1/A (0.0000::0.0000))
    (INTERCONNECT s2/Y s3/A (0.0000::0.0000))
    (INTERCONNECT s3/Y s4/A (0.0000::0.0000))
    (INTERCONNECT s4/Y s5/A (0.0000::0.0000))
    (INTERCONNECT s5/Y s6/A (0.0000::0.0000))
    (INTERCONNECT s6/Y s7/A (0.0000::0.0000))
    (INTERCONNECT s7/Y s8/A (0.0000::0.0000))
    (INTERCONNECT s8/Y s9/A (0.0000::0.0000))
    (INTERCONNECT s9/Y s10/A (0.0000::0.0000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE lead1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE lead2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE load1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE load2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0225::0.0225) (0.0182::0.0182))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s10)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s11)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s3)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s4)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s5)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s6)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s7)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s8)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hd__nand2_1")
  (INSTANCE s9)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.0393::0.0393) (0.0311::0.0311))
   )
  )
 )
)
