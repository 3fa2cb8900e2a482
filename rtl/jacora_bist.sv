// March C- self-test controller in front of the Jacora macro.
module jacora_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test,

    // USER PINS
    input  logic        en,
    input  logic        we,
    input  logic [3:0]  a,
    input  logic [15:0] d,

    // MACRO PINS
    output logic        mem_en,
    output logic        mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    input  logic [15:0] mem_q,

    // RESULT
    output logic        test_done,
    output logic        test_pass,
    output logic [3:0]  fail_addr
);

    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic       selected;       // macro pins driven by the test
    logic       running;
    logic       done;
    logic       failed;
    logic [2:0] element;
    logic [3:0] word;
    logic       second;         // second operation of a two-operation element
    logic [3:0] first_fail;

    // MARCH C- ELEMENTS
    // 0: w0, 1: up r0 w1, 2: up r1 w0, 3: down r0 w1, 4: down r1 w0, 5: r0
    logic reading, writing_one, expect_one, descending, single, last_word;

    always_comb begin
        single      = (element == 3'd0) || (element == LAST_ELEMENT);
        reading     = (element != 3'd0) && !second;
        writing_one = (element == 3'd1) || (element == 3'd3);
        expect_one  = (element == 3'd2) || (element == 3'd4);
        descending  = (element == 3'd3) || (element == 3'd4);
        last_word   = descending ? (word == 4'd0) : (word == 4'd15);
    end

    // SEQUENCER
    // Every register runs on the falling edge. The macro samples its pins on
    // the rising edge, so they then have half a period of hold, and the read
    // data, valid 6 ns after the rising edge, is checked on the next falling one.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            selected   <= 1'b0;
            running    <= 1'b0;
            done       <= 1'b0;
            failed     <= 1'b0;
            element    <= 3'd0;
            word       <= 4'd0;
            second     <= 1'b0;
            first_fail <= 4'd0;
        end else if (!test) begin
            selected   <= 1'b0;
            running    <= 1'b0;
            done       <= 1'b0;
            failed     <= 1'b0;
            element    <= 3'd0;
            word       <= 4'd0;
            second     <= 1'b0;
            first_fail <= 4'd0;
        end else if (!selected) begin
            selected <= 1'b1;
            running  <= 1'b1;
        end else if (running) begin
            // check the read that the macro has just done
            if (reading && !failed && mem_q != {16{expect_one}}) begin
                failed     <= 1'b1;
                first_fail <= word;
            end

            // next operation
            if (!single && !second) begin
                second <= 1'b1;
            end else if (!last_word) begin
                second <= 1'b0;
                word   <= descending ? word - 4'd1 : word + 4'd1;
            end else if (element != LAST_ELEMENT) begin
                second  <= 1'b0;
                element <= element + 3'd1;
                word    <= (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
            end else begin
                running <= 1'b0;
                done    <= 1'b1;
            end
        end
    end

    // MACRO PIN MUX
    // The functional path is combinational, so the user pins see the macro's
    // own setup and hold plus the mux delay.
    always_comb begin
        if (selected) begin
            mem_en = running;
            mem_we = running && !reading;
            mem_a  = word;
            mem_d  = {16{writing_one}};
        end else begin
            mem_en = en;
            mem_we = we;
            mem_a  = a;
            mem_d  = d;
        end
    end

    assign test_done = done;
    assign test_pass = done && !failed;
    assign fail_addr = first_fail;

endmodule
