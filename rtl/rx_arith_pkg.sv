// Arithmetic shared by the word logic.
package rx_arith_pkg;

  function automatic logic [7:0] count_ones(logic [15:0] bits);
    logic [15:0] pairs, nibbles, bytes;

    pairs   = (bits & 16'h5555) + ((bits >> 1) & 16'h5555);
    nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
    bytes   = (nibbles & 16'h0f0f) + ((nibbles >> 4) & 16'h0f0f);

    return bytes[7:0] + bytes[15:8];
  endfunction

endpackage
