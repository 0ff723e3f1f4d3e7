* The cells of bench dac_array_noise
* dac_array, extracted by Magic
