module duffel_decode (
  input  logic [7:0]  code,
  output logic [44:0] sel
);

  // cell k has its inputs at k(k-1)/2 + j, the termination at 36 + j
  function automatic logic [44:0] network(input logic [7:0] bits);
    int node;

    network = '0;
    node = 0;
    for (int k = 1; k <= 8; k++) begin
      if (bits[k-1]) begin
        network[k * (k - 1) / 2 + node] = 1'b1;
        node = k;
      end
    end
    network[36 + node] = 1'b1;
  endfunction

  assign sel = network(code);

endmodule
