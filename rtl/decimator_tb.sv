// Self-checking testbench of the decimator against the model's words

`timescale 1ns / 1ps

module decimator_tb;

  localparam realtime Period = 781.25;
  localparam realtime BitDelay = 5.0;
  localparam int Depth = 32768;
  localparam int ResetCycles = 3;
  localparam int PowerDownCycles = 40;

  logic        clk_dig = 1'b0;
  logic        reset = 1'b1;
  logic        pd = 1'b0;
  logic        ratio128 = 1'bx;
  logic        bit_in = 1'bx;
  logic [21:0] word;
  logic        valid;

  logic        bits [Depth];
  logic [21:0] expected [Depth];

  string directory;
  int    segments;
  int    bits_count, words_count, ratio, entry;
  int    received;
  int    edges;
  int    failures = 0;
  int    unknown_outputs = 0;
  bit    released = 1'b0;
  bit    in_segment = 1'b0;
  int    seed = 1;
  int    pd_edges = 0;

  decimator dut (
      .clk_dig (clk_dig),
      .reset   (reset),
      .pd      (pd),
      .ratio128(ratio128),
      .bit_in  (bit_in),
      .word    (word),
      .valid   (valid)
  );

  always #(Period / 2) clk_dig = ~clk_dig;

  always @(posedge clk_dig) begin
    if (pd === 1'b1) pd_edges++;
    if (in_segment) edges++;
  end

  // Output checks, mid-cycle. Once pd has been seen on an edge, word and valid must read 0.
  always @(negedge clk_dig) begin
    if (pd === 1'b1 && pd_edges > 0 && (word !== '0 || valid !== 1'b0)) begin
      failures++;
      $display("word %0d, valid %b in power-down at %0t", word, valid, $time);
    end

    if (released) begin
      for (int i = 0; i < 22; i++)
        if ($isunknown(word[i])) unknown_outputs++;
      if ($isunknown(valid)) unknown_outputs++;
    end

    if (valid === 1'b1) begin
      if (!in_segment) begin
        failures++;
        $display("word %0d with valid outside a segment at %0t", word, $time);
      end else if (received >= words_count) begin
        failures++;
        $display("extra word %0d at %0t", word, $time);
      end else begin
        if (edges != ratio * (received + 1)) begin
          failures++;
          $display("word %0d after edge %0d of the segment at ratio %0d", received, edges, ratio);
        end
        if (word !== expected[received]) begin
          failures++;
          if (failures <= 20)
            $display("word %0d is %0d, expected %0d", received, word, expected[received]);
        end
        received++;
      end
    end
  end

  // The next segment's ratio is set one cycle ahead of the release, so the decimator sees it
  // held on one edge only, the last before the release.
  task automatic reset_for(int cycles, bit unknown_bit);
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk_dig);
      #(BitDelay);
      in_segment = 1'b0;
      reset = 1'b1;
      if (n == cycles - 2) ratio128 = (ratio == 128);
      bit_in = unknown_bit ? 1'bx : 1'($random(seed));
    end
  endtask

  // Power-down in place of reset: the modulator's bit is 0 while pd is high
  task automatic power_down_for(int cycles);
    for (int n = 0; n < cycles; n++) begin
      @(posedge clk_dig);
      #(BitDelay);
      in_segment = 1'b0;
      pd = 1'b1;
      if (n == cycles - 2) ratio128 = (ratio == 128);
      bit_in = 1'b0;
    end
  endtask

  // Each segment's header gives its bit and word counts, its ratio, and whether reset (0) or
  // pd (1) holds the decimator ahead of it
  task automatic read_header(int index);
    string name;
    int file, fields;

    name = $sformatf("%s/segment%0d.txt", directory, index);
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "cannot open %s", name);
    fields = $fscanf(file, "%d %d %d %d", bits_count, words_count, ratio, entry);
    $fclose(file);
    if (fields != 4 || bits_count > Depth || words_count > Depth
        || !(ratio == 64 || ratio == 128) || !(entry == 0 || entry == 1))
      $fatal(1, "bad segment header %s", name);
  endtask

  // Bits change shortly after each rising edge, as the comparator's do. The first bit of a
  // segment is the one decided on the last edge with reset asserted.
  task automatic run_segment(int index);
    $readmemb($sformatf("%s/segment%0d_bits.mem", directory, index), bits, 0, bits_count - 1);
    if (words_count > 0)
      $readmemh($sformatf("%s/segment%0d_words.mem", directory, index), expected, 0, words_count - 1);

    received = 0;
    edges = 0;
    reset = 1'b0;
    pd = 1'b0;
    pd_edges = 0;
    bit_in = bits[0];
    released = 1'b1;
    in_segment = 1'b1;
    for (int k = 1; k < bits_count; k++) begin
      @(posedge clk_dig);
      #(BitDelay);
      bit_in = bits[k];
    end

    // One more edge takes the last bit, and its word shows until the next edge
    @(posedge clk_dig);
    @(negedge clk_dig);
    #(BitDelay);
    if (received != words_count) begin
      failures += words_count - received;
      $display("segment %0d: %0d words of %0d", index, received, words_count);
    end
    in_segment = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("directory=%s", directory)) $fatal(1, "no +directory");
    if (!$value$plusargs("segments=%d", segments)) $fatal(1, "no +segments");

    for (int index = 0; index < segments; index++) begin
      read_header(index);
      if (index == 0) reset_for(4, 1'b1);
      else if (entry == 1) power_down_for(PowerDownCycles);
      else reset_for(ResetCycles, 1'b0);
      run_segment(index);
    end
    reset_for(2, 1'b0);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
