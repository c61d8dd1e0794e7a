* The cells of bench mc
* palmac_array, extracted by Magic
* palmac_ota
