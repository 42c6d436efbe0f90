// clock and comparator timing shared by the controller benches
localparam time T_CLK = 100ns;       // 10 MHz
localparam time T_HIGH = T_CLK / 2;
localparam time T_DECIDE = 5ns;      // comparator output settles this long after the falling edge
