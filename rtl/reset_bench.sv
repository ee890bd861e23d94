// decimator reset testbench

`timescale 1ns / 1ps

module reset_bench;

  localparam int RATIO = 250;
  localparam int WIDTH = 24;
  localparam int WORDS = 4;
  localparam int SEED = 5;
  localparam int HOLD_CLOCKS = 5;
  localparam int LIMIT_CLOCKS = (WORDS + 2) * RATIO;
  localparam int SHOWN = 10;

  // inputs start unknown
  logic clk;
  logic rst_n;
  logic bit_in;
  logic [WIDTH-1:0] data;
  logic valid;

  logic running;
  logic driving;
  logic armed;
  integer seed;
  integer unknowns;
  integer errors;
  integer words;
  integer replayed;
  logic [WIDTH-1:0] recorded [WORDS];

  decimator #(.RATIO(RATIO), .WIDTH(WIDTH)) dut (
    .clk(clk),
    .rst_n(rst_n),
    .bit_in(bit_in),
    .data(data),
    .valid(valid)
  );

  // count unknown output bits
  task automatic check_known(input string where);
    integer count;
    count = (valid === 1'b0 || valid === 1'b1) ? 0 : 1;
    for (int i = 0; i < WIDTH; i++)
      if (data[i] !== 1'b0 && data[i] !== 1'b1) count += 1;
    if (count > 0) begin
      if (unknowns == 0) $display("%s: %0d unknown output bits, data %b, valid %b", where, count, data, valid);
      unknowns += count;
    end
  endtask

  // check the cleared state
  task automatic check_cleared(input string where);
    if (valid !== 1'b0) begin
      if (errors < SHOWN) $display("%s: valid %b, not 0", where, valid);
      errors += 1;
    end
    if (data !== '0) begin
      if (errors < SHOWN) $display("%s: data %0d, not 0", where, data);
      errors += 1;
    end
  endtask

  // clock, once started
  always begin
    wait (running);
    clk = 1'b0;
    while (running) #250 clk = ~clk;
  end

  // draw the next bit of the seeded sequence
  function automatic logic next_bit();
    return 1'($random(seed));
  endfunction

  // random bits after each falling edge, like the modulator's
  always @(negedge clk) if (driving) bit_in <= next_bit();

  // check both clock phases from the first reset on
  always @(clk) begin
    #1;
    if (armed) begin
      check_known($sformatf("clock %b at %0t", clk, $time));
      if (rst_n !== 1'b1) check_cleared($sformatf("clock %b at %0t", clk, $time));
    end
  end

  // record the words after the first release, then compare the replay after the second
  initial begin
    words = 0;
    replayed = 0;
    forever begin
      @(posedge clk);
      if (valid === 1'b1) begin
        if (words < WORDS) begin
          recorded[words] = data;
        end else if (replayed < WORDS) begin
          if (data !== recorded[replayed]) begin
            if (errors < SHOWN)
              $display("word %0d after the second reset: data %0d, %0d after the first", replayed, data,
                       recorded[replayed]);
            errors += 1;
          end
          replayed += 1;
        end
        words += 1;
      end
    end
  end

  // wait for a number of words, by clock count
  task automatic wait_words(input integer target);
    for (int n = 0; n < LIMIT_CLOCKS && words < target; n++) @(posedge clk);
    if (words < target) begin
      $display("error: %0d words after %0d clocks, %0d expected", words, LIMIT_CLOCKS, target);
      errors += target - words;
    end
  endtask

  // release reset between edges and replay the same bits from there
  task automatic release_reset(input string where);
    @(negedge clk);
    #50;
    seed = SEED;
    bit_in = next_bit();
    driving = 1'b1;
    rst_n = 1'b1;
    #1 check_known(where);
    check_cleared(where);
  endtask

  initial begin
    running = 1'b0;
    driving = 1'b0;
    armed = 1'b0;
    unknowns = 0;
    errors = 0;

    // assert reset with the clock and the bit input unknown
    #137 rst_n = 1'b0;
    armed = 1'b1;
    #1 check_known("first reset, clock unknown");
    check_cleared("first reset, clock unknown");

    // run the clock in reset with the bit input unknown
    #100 running = 1'b1;
    repeat (HOLD_CLOCKS) @(posedge clk);

    // run a few words
    release_reset("first release");
    wait_words(WORDS);

    // assert reset while the next word's valid is high, so that it must fall at once
    #1;
    for (int n = 0; n < LIMIT_CLOCKS && valid !== 1'b1; n++) begin
      @(posedge clk);
      #1;
    end
    #100 if (valid !== 1'b1) begin
      $display("error: no word in flight when reset was asserted");
      errors += 1;
    end
    rst_n = 1'b0;
    #1 check_known("second reset");
    check_cleared("second reset");
    repeat (HOLD_CLOCKS) @(posedge clk);

    // replay the same bits and compare the words
    release_reset("second release");
    wait_words(2 * WORDS);

    if (replayed != WORDS) begin
      $display("error: %0d words compared after the second reset, %0d expected", replayed, WORDS);
      errors += 1;
    end
    $display("reset_words = %0d", replayed);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_errors = %0d", errors);
    $display("finished");
    $finish;
  end

endmodule
