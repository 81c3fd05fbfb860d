* The cells of bench ac
* int1, extracted by Magic
