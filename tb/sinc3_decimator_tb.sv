// -----------------------------------------------------------------------------
// sinc3_decimator_tb.sv    self-checking testbench of the sinc3 decimator
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sinc3_decimator_tb;

    localparam real HALF_PERIOD = 195.3125;
    localparam int  MAX_BITS    = 65536;
    localparam int  MAX_WORDS   = MAX_BITS / 64;
    localparam int  RESET_TICKS = 4;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        dout;
    logic [18:0] data;
    logic        valid;

    logic        stream   [MAX_BITS];
    logic        prefix   [MAX_BITS];
    int          expected [MAX_WORDS];
    int          stream_count;
    int          prefix_count;
    int          expected_count;

    int          seen       = 0;
    int          mismatches = 0;
    int          unknowns   = 0;
    string       label;

    sinc3_decimator dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dout  (dout),
        .data  (data),
        .valid (valid)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // ---- File readers ---------------------------------------------------------
    task automatic load_bits(input string path, output int count, input bit into_prefix);
        int fd;
        int c;
        count = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open bitstream %s", path);
        c = $fgetc(fd);
        while (c != -1) begin
            if (c == "/") begin
                while (c != -1 && c != 10) c = $fgetc(fd);
            end else if (c == "0" || c == "1") begin
                if (count >= MAX_BITS) $fatal(1, "%s holds more than %0d bits", path, MAX_BITS);
                if (into_prefix) prefix[count] = (c == "1");
                else             stream[count] = (c == "1");
                count++;
                c = $fgetc(fd);
            end else if (c == " " || c == 9 || c == 10 || c == 13) begin
                c = $fgetc(fd);
            end else begin
                $fatal(1, "%s: unexpected character code %0d", path, c);
            end
        end
        $fclose(fd);
        if (count < 64) $fatal(1, "%s: %0d bits, fewer than one word needs", path, count);
    endtask

    task automatic load_words(input string path);
        int fd;
        int word;
        int status;
        expected_count = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open expected words %s", path);
        while (!$feof(fd)) begin
            status = $fscanf(fd, "%d\n", word);
            if (status != 1) $fatal(1, "%s: unreadable word after %0d words", path, expected_count);
            if (expected_count >= MAX_WORDS) $fatal(1, "%s holds too many words", path);
            expected[expected_count++] = word;
        end
        $fclose(fd);
        if (expected_count == 0) $fatal(1, "%s holds no words", path);
    endtask

    // ---- Checks ---------------------------------------------------------------
    function automatic int unknown_bits(input logic [18:0] value);
        int count = 0;
        for (int i = 0; i < 19; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // Called after the falling edge, half a clock after the outputs moved.
    task automatic observe(input bit compare);
        if (valid !== 1'b0 && valid !== 1'b1) begin
            unknowns++;
        end else if (valid) begin
            unknowns += unknown_bits(data);
            if (compare) begin
                if (seen >= expected_count) begin
                    mismatches++;
                end else if (data !== 19'(expected[seen])) begin
                    if (mismatches < 8)
                        $display("%s: word %0d is %0d, the model gives %0d", label, seen, data, expected[seen]);
                    mismatches++;
                end
                seen++;
            end
        end
    endtask

    // ---- Stimulus -------------------------------------------------------------
    // DOUT is unknown while reset is asserted, so a reset that leaned on it
    // would leave unknown outputs.
    task automatic reset_block();
        @(negedge clk);
        rst_n = 1'b0;
        dout  = 1'bx;
        repeat (RESET_TICKS) @(negedge clk);
    endtask

    task automatic drive(input int count, input bit compare, input bit from_prefix);
        for (int i = 0; i < count; i++) begin
            if (i == 0) rst_n = 1'b1;
            else begin
                @(negedge clk);
                observe(compare);
            end
            dout = from_prefix ? prefix[i] : stream[i];
        end
        @(negedge clk);
        observe(compare);
    endtask

    // ---- Run ------------------------------------------------------------------
    initial begin
        string bits_path;
        string words_path;
        string prefix_path;
        int    prefix_length;

        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "+bits=FILE is missing");
        if (!$value$plusargs("words=%s", words_path)) $fatal(1, "+words=FILE is missing");
        if (!$value$plusargs("label=%s", label)) label = bits_path;
        load_bits(bits_path, stream_count, 1'b0);
        load_words(words_path);

        // power-up reset, with every register unknown
        reset_block();

        // Reset test: a stream cut off between strobes, then reset again.
        if ($value$plusargs("prefix=%s", prefix_path)) begin
            load_bits(prefix_path, prefix_count, 1'b1);
            if (!$value$plusargs("prefix_length=%d", prefix_length)) prefix_length = prefix_count;
            if (prefix_length > prefix_count) $fatal(1, "prefix holds %0d bits only", prefix_count);
            drive(prefix_length, 1'b0, 1'b1);
            reset_block();
        end

        drive(stream_count, 1'b1, 1'b0);
        unknowns += unknown_bits(data);
        if (seen < expected_count) mismatches += expected_count - seen;

        $display("result %s words %0d of %0d mismatches %0d unknown %0d",
                 label, seen, expected_count, mismatches, unknowns);
        $finish;
    end

endmodule
