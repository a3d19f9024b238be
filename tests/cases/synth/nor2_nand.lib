library ("nor2_nand") {
  comment : "written for tests/test_synth.py: nor2_2 carries the function of a NAND, and nand2_1 is absent, so ABC maps every NAND onto it";
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, "pf");
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pin ("A") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
    }
  }
  cell ("sky130_fd_sc_hd__nor2_2") {
    area : 6.256;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
    }
  }
  cell ("sky130_fd_sc_hd__xor2_1") {
    area : 8.7584;
    pin ("A") {
      direction : "input";
    }
    pin ("B") {
      direction : "input";
    }
    pin ("X") {
      direction : "output";
      function : "(A&!B)|(!A&B)";
    }
  }
}
