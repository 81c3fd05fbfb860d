* The cells of bench dc
