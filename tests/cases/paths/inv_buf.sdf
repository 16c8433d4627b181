(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "inv_buf")
  (VENDOR "Ixlo")
  (PROGRAM "Ixlo ixlo.bench.paths")
  (VERSION "0.1.0")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "inv_buf")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT u1/Y u2/A (0.005865:0.005865:0.005865) (0.005841:0.005841:0.005841))
        (INTERCONNECT u2/X out (0.022826:0.022826:0.022826) (0.022823:0.022823:0.022823))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__inv_2")
    (INSTANCE u1)
    (DELAY
      (ABSOLUTE
        (IOPATH A Y (0.793318:0.793318:0.793318) (0.260308:0.260308:0.260308))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__buf_8")
    (INSTANCE u2)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.769771:0.769771:0.769771) (0.477471:0.477471:0.477471))
      )
    )
  )
)
