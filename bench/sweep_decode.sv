module sweep_decode;

  logic [7:0]  code;
  logic [44:0] sel;

  duffel_decode decoder (
    .code(code),
    .sel (sel)
  );

  // print sel0 first, the order of the select indices
  function automatic logic [44:0] flipped(input logic [44:0] bits);
    for (int i = 0; i < 45; i++) flipped[44 - i] = bits[i];
  endfunction

  initial begin
    for (int value = 0; value < 256; value++) begin
      code = 8'(value);
      #1;
      $display("%0d %b", value, flipped(sel));
    end

    code = 8'd127;
    #1;
    $display("mute %b", flipped(sel));
  end

endmodule
