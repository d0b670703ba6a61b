library ("wire_case") {
    capacitive_load_unit(1.0000000000, "pf");
    wire_load("Tiny") {
      capacitance : 1.0e-05;
      slope : 2.0;
      fanout_length( 1, 1.0);
    }
    wire_load("Short") {
      capacitance : 1.42e-05;
      resistance : 0.0745;
      slope : 5.0;
      fanout_length( 1, 10.0);
      fanout_length( 2, 30.0);
      fanout_length( 4, 50.0);
    }
    default_wire_load : "Short" ;
    cell ("buf") {
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("X") { direction : "output"; }
    }
}
