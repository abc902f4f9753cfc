module acc_x_start (
  input  wire       CLK,
  input  wire [7:0] IN,
  input  wire       CI,
  output reg  [7:0] ACC
);

  always @(posedge CLK or negedge CLK)
    ACC <= ACC + IN + CI;

endmodule

module acc_x_start_tb;

  reg        clock = 0;
  reg        cancel = 1;
  reg        carry = 1;
  wire [7:0] acc;
  wire [7:0] in = cancel ? ~acc : 8'd1;

  acc_x_start dut (.CLK(clock), .IN(in), .CI(carry), .ACC(acc));

  integer edge_count;

  initial begin
    $display("start        ACC=%b (%h)", acc, acc);

    // in = ~acc with carry in 1 clears any real start value
    for (edge_count = 1; edge_count <= 8; edge_count = edge_count + 1) begin
      if (edge_count == 5) begin
        cancel = 0;
        carry = 0;
      end
      #5 clock = ~clock;
      #1 $display("edge %0d %s IN=%b CI=%b ACC=%b (%h)", edge_count,
                  clock ? "rise" : "fall", in, carry, acc, acc);
    end
    $finish;
  end

endmodule
