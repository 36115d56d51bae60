critical column, drawn and extracted, alone at 125 MHz: every cell written and read as 0 and as 1
* typed out by benches/column_deck.tcl
vdd vdd 0 {vdd}

* controls from kit buffers: cycles of 8 ns from 1 ns, access in the first half; a read
* opens the wordline, fires SAE and ISO 260 ps after it and closes it 35 ps before SAE, a write holds the
* wordline and WDEN for the access phase
vpre pre_b_src 0 pwl(0 0 1.050n 0 1.100n {vdd} 5.300n {vdd}
+ 5.350n 0 9.050n 0 9.100n {vdd} 13.300n {vdd}
+ 13.350n 0 17.050n 0 17.100n {vdd} 21.300n {vdd}
+ 21.350n 0 25.050n 0 25.100n {vdd} 29.300n {vdd}
+ 29.350n 0 33.050n 0 33.100n {vdd} 37.300n {vdd}
+ 37.350n 0 41.050n 0 41.100n {vdd} 45.300n {vdd}
+ 45.350n 0 49.050n 0 49.100n {vdd} 53.300n {vdd}
+ 53.350n 0 57.050n 0 57.100n {vdd} 61.300n {vdd}
+ 61.350n 0 65.050n 0 65.100n {vdd} 69.300n {vdd}
+ 69.350n 0 73.050n 0 73.100n {vdd} 77.300n {vdd}
+ 77.350n 0 81.050n 0 81.100n {vdd} 85.300n {vdd}
+ 85.350n 0 89.050n 0 89.100n {vdd} 93.300n {vdd}
+ 93.350n 0 97.050n 0 97.100n {vdd} 101.300n {vdd}
+ 101.350n 0 105.050n 0 105.100n {vdd} 109.300n {vdd}
+ 109.350n 0 113.050n 0 113.100n {vdd} 117.300n {vdd}
+ 117.350n 0 121.050n 0 121.100n {vdd} 125.300n {vdd}
+ 125.350n 0 129.050n 0 129.100n {vdd} 133.300n {vdd}
+ 133.350n 0 137.050n 0 137.100n {vdd} 141.300n {vdd}
+ 141.350n 0 145.050n 0 145.100n {vdd} 149.300n {vdd}
+ 149.350n 0 153.050n 0 153.100n {vdd} 157.300n {vdd}
+ 157.350n 0 161.050n 0 161.100n {vdd} 165.300n {vdd}
+ 165.350n 0 169.050n 0 169.100n {vdd} 173.300n {vdd}
+ 173.350n 0 177.050n 0 177.100n {vdd} 181.300n {vdd}
+ 181.350n 0 185.050n 0 185.100n {vdd} 189.300n {vdd}
+ 189.350n 0 193.050n 0 193.100n {vdd} 197.300n {vdd}
+ 197.350n 0 201.050n 0 201.100n {vdd} 205.300n {vdd}
+ 205.350n 0 209.050n 0 209.100n {vdd} 213.300n {vdd}
+ 213.350n 0 217.050n 0 217.100n {vdd} 221.300n {vdd}
+ 221.350n 0 225.050n 0 225.100n {vdd} 229.300n {vdd}
+ 229.350n 0 233.050n 0 233.100n {vdd} 237.300n {vdd}
+ 237.350n 0 241.050n 0 241.100n {vdd} 245.300n {vdd}
+ 245.350n 0 249.050n 0 249.100n {vdd} 253.300n {vdd}
+ 253.350n 0 257.050n 0 257.100n {vdd} 261.300n {vdd}
+ 261.350n 0 265.050n 0 265.100n {vdd} 269.300n {vdd}
+ 269.350n 0 273.050n 0 273.100n {vdd} 277.300n {vdd}
+ 277.350n 0 281.050n 0 281.100n {vdd} 285.300n {vdd}
+ 285.350n 0 289.050n 0 289.100n {vdd} 293.300n {vdd}
+ 293.350n 0 297.050n 0 297.100n {vdd} 301.300n {vdd}
+ 301.350n 0 305.050n 0 305.100n {vdd} 309.300n {vdd}
+ 309.350n 0 313.050n 0 313.100n {vdd} 317.300n {vdd}
+ 317.350n 0 321.050n 0 321.100n {vdd} 325.300n {vdd}
+ 325.350n 0 329.050n 0 329.100n {vdd} 333.300n {vdd}
+ 333.350n 0 337.050n 0 337.100n {vdd} 341.300n {vdd}
+ 341.350n 0 345.050n 0 345.100n {vdd} 349.300n {vdd}
+ 349.350n 0 353.050n 0 353.100n {vdd} 357.300n {vdd}
+ 357.350n 0 361.050n 0 361.100n {vdd} 365.300n {vdd}
+ 365.350n 0 369.050n 0 369.100n {vdd} 373.300n {vdd}
+ 373.350n 0 377.050n 0 377.100n {vdd} 381.300n {vdd}
+ 381.350n 0 385.050n 0 385.100n {vdd} 389.300n {vdd}
+ 389.350n 0 393.050n 0 393.100n {vdd} 397.300n {vdd}
+ 397.350n 0 401.050n 0 401.100n {vdd} 405.300n {vdd}
+ 405.350n 0 409.050n 0 409.100n {vdd} 413.300n {vdd}
+ 413.350n 0 417.050n 0 417.100n {vdd} 421.300n {vdd}
+ 421.350n 0 425.050n 0 425.100n {vdd} 429.300n {vdd}
+ 429.350n 0 433.050n 0 433.100n {vdd} 437.300n {vdd}
+ 437.350n 0 441.050n 0 441.100n {vdd} 445.300n {vdd}
+ 445.350n 0 449.050n 0 449.100n {vdd} 453.300n {vdd}
+ 453.350n 0 457.050n 0 457.100n {vdd} 461.300n {vdd}
+ 461.350n 0 465.050n 0 465.100n {vdd} 469.300n {vdd}
+ 469.350n 0 473.050n 0 473.100n {vdd} 477.300n {vdd}
+ 477.350n 0 481.050n 0 481.100n {vdd} 485.300n {vdd}
+ 485.350n 0 489.050n 0 489.100n {vdd} 493.300n {vdd}
+ 493.350n 0 497.050n 0 497.100n {vdd} 501.300n {vdd}
+ 501.350n 0 505.050n 0 505.100n {vdd} 509.300n {vdd}
+ 509.350n 0 513.050n 0 513.100n {vdd} 517.300n {vdd}
+ 517.350n 0 521.050n 0 521.100n {vdd} 525.300n {vdd}
+ 525.350n 0)
vwden wden_src 0 pwl(0 0 1.300n 0 1.350n {vdd} 5.100n {vdd}
+ 5.150n 0 17.300n 0 17.350n {vdd} 21.100n {vdd}
+ 21.150n 0 33.300n 0 33.350n {vdd} 37.100n {vdd}
+ 37.150n 0 49.300n 0 49.350n {vdd} 53.100n {vdd}
+ 53.150n 0 65.300n 0 65.350n {vdd} 69.100n {vdd}
+ 69.150n 0 81.300n 0 81.350n {vdd} 85.100n {vdd}
+ 85.150n 0 97.300n 0 97.350n {vdd} 101.100n {vdd}
+ 101.150n 0 113.300n 0 113.350n {vdd} 117.100n {vdd}
+ 117.150n 0 129.300n 0 129.350n {vdd} 133.100n {vdd}
+ 133.150n 0 145.300n 0 145.350n {vdd} 149.100n {vdd}
+ 149.150n 0 161.300n 0 161.350n {vdd} 165.100n {vdd}
+ 165.150n 0 177.300n 0 177.350n {vdd} 181.100n {vdd}
+ 181.150n 0 193.300n 0 193.350n {vdd} 197.100n {vdd}
+ 197.150n 0 209.300n 0 209.350n {vdd} 213.100n {vdd}
+ 213.150n 0 225.300n 0 225.350n {vdd} 229.100n {vdd}
+ 229.150n 0 241.300n 0 241.350n {vdd} 245.100n {vdd}
+ 245.150n 0 265.300n 0 265.350n {vdd} 269.100n {vdd}
+ 269.150n 0 281.300n 0 281.350n {vdd} 285.100n {vdd}
+ 285.150n 0 297.300n 0 297.350n {vdd} 301.100n {vdd}
+ 301.150n 0 313.300n 0 313.350n {vdd} 317.100n {vdd}
+ 317.150n 0 329.300n 0 329.350n {vdd} 333.100n {vdd}
+ 333.150n 0 345.300n 0 345.350n {vdd} 349.100n {vdd}
+ 349.150n 0 361.300n 0 361.350n {vdd} 365.100n {vdd}
+ 365.150n 0 377.300n 0 377.350n {vdd} 381.100n {vdd}
+ 381.150n 0 393.300n 0 393.350n {vdd} 397.100n {vdd}
+ 397.150n 0 409.300n 0 409.350n {vdd} 413.100n {vdd}
+ 413.150n 0 425.300n 0 425.350n {vdd} 429.100n {vdd}
+ 429.150n 0 441.300n 0 441.350n {vdd} 445.100n {vdd}
+ 445.150n 0 457.300n 0 457.350n {vdd} 461.100n {vdd}
+ 461.150n 0 473.300n 0 473.350n {vdd} 477.100n {vdd}
+ 477.150n 0 489.300n 0 489.350n {vdd} 493.100n {vdd}
+ 493.150n 0 505.300n 0 505.350n {vdd} 509.100n {vdd}
+ 509.150n 0)
vsae sae_src 0 pwl(0 0 9.560n 0 9.610n {vdd} 13.100n {vdd}
+ 13.150n 0 25.560n 0 25.610n {vdd} 29.100n {vdd}
+ 29.150n 0 41.560n 0 41.610n {vdd} 45.100n {vdd}
+ 45.150n 0 57.560n 0 57.610n {vdd} 61.100n {vdd}
+ 61.150n 0 73.560n 0 73.610n {vdd} 77.100n {vdd}
+ 77.150n 0 89.560n 0 89.610n {vdd} 93.100n {vdd}
+ 93.150n 0 105.560n 0 105.610n {vdd} 109.100n {vdd}
+ 109.150n 0 121.560n 0 121.610n {vdd} 125.100n {vdd}
+ 125.150n 0 137.560n 0 137.610n {vdd} 141.100n {vdd}
+ 141.150n 0 153.560n 0 153.610n {vdd} 157.100n {vdd}
+ 157.150n 0 169.560n 0 169.610n {vdd} 173.100n {vdd}
+ 173.150n 0 185.560n 0 185.610n {vdd} 189.100n {vdd}
+ 189.150n 0 201.560n 0 201.610n {vdd} 205.100n {vdd}
+ 205.150n 0 217.560n 0 217.610n {vdd} 221.100n {vdd}
+ 221.150n 0 233.560n 0 233.610n {vdd} 237.100n {vdd}
+ 237.150n 0 249.560n 0 249.610n {vdd} 253.100n {vdd}
+ 253.150n 0 257.560n 0 257.610n {vdd} 261.100n {vdd}
+ 261.150n 0 273.560n 0 273.610n {vdd} 277.100n {vdd}
+ 277.150n 0 289.560n 0 289.610n {vdd} 293.100n {vdd}
+ 293.150n 0 305.560n 0 305.610n {vdd} 309.100n {vdd}
+ 309.150n 0 321.560n 0 321.610n {vdd} 325.100n {vdd}
+ 325.150n 0 337.560n 0 337.610n {vdd} 341.100n {vdd}
+ 341.150n 0 353.560n 0 353.610n {vdd} 357.100n {vdd}
+ 357.150n 0 369.560n 0 369.610n {vdd} 373.100n {vdd}
+ 373.150n 0 385.560n 0 385.610n {vdd} 389.100n {vdd}
+ 389.150n 0 401.560n 0 401.610n {vdd} 405.100n {vdd}
+ 405.150n 0 417.560n 0 417.610n {vdd} 421.100n {vdd}
+ 421.150n 0 433.560n 0 433.610n {vdd} 437.100n {vdd}
+ 437.150n 0 449.560n 0 449.610n {vdd} 453.100n {vdd}
+ 453.150n 0 465.560n 0 465.610n {vdd} 469.100n {vdd}
+ 469.150n 0 481.560n 0 481.610n {vdd} 485.100n {vdd}
+ 485.150n 0 497.560n 0 497.610n {vdd} 501.100n {vdd}
+ 501.150n 0 513.560n 0 513.610n {vdd} 517.100n {vdd}
+ 517.150n 0 521.560n 0 521.610n {vdd} 525.100n {vdd}
+ 525.150n 0)
viso iso_src 0 pwl(0 0 1.300n 0 1.350n {vdd} 5.100n {vdd}
+ 5.150n 0 9.560n 0 9.610n {vdd} 13.100n {vdd}
+ 13.150n 0 17.300n 0 17.350n {vdd} 21.100n {vdd}
+ 21.150n 0 25.560n 0 25.610n {vdd} 29.100n {vdd}
+ 29.150n 0 33.300n 0 33.350n {vdd} 37.100n {vdd}
+ 37.150n 0 41.560n 0 41.610n {vdd} 45.100n {vdd}
+ 45.150n 0 49.300n 0 49.350n {vdd} 53.100n {vdd}
+ 53.150n 0 57.560n 0 57.610n {vdd} 61.100n {vdd}
+ 61.150n 0 65.300n 0 65.350n {vdd} 69.100n {vdd}
+ 69.150n 0 73.560n 0 73.610n {vdd} 77.100n {vdd}
+ 77.150n 0 81.300n 0 81.350n {vdd} 85.100n {vdd}
+ 85.150n 0 89.560n 0 89.610n {vdd} 93.100n {vdd}
+ 93.150n 0 97.300n 0 97.350n {vdd} 101.100n {vdd}
+ 101.150n 0 105.560n 0 105.610n {vdd} 109.100n {vdd}
+ 109.150n 0 113.300n 0 113.350n {vdd} 117.100n {vdd}
+ 117.150n 0 121.560n 0 121.610n {vdd} 125.100n {vdd}
+ 125.150n 0 129.300n 0 129.350n {vdd} 133.100n {vdd}
+ 133.150n 0 137.560n 0 137.610n {vdd} 141.100n {vdd}
+ 141.150n 0 145.300n 0 145.350n {vdd} 149.100n {vdd}
+ 149.150n 0 153.560n 0 153.610n {vdd} 157.100n {vdd}
+ 157.150n 0 161.300n 0 161.350n {vdd} 165.100n {vdd}
+ 165.150n 0 169.560n 0 169.610n {vdd} 173.100n {vdd}
+ 173.150n 0 177.300n 0 177.350n {vdd} 181.100n {vdd}
+ 181.150n 0 185.560n 0 185.610n {vdd} 189.100n {vdd}
+ 189.150n 0 193.300n 0 193.350n {vdd} 197.100n {vdd}
+ 197.150n 0 201.560n 0 201.610n {vdd} 205.100n {vdd}
+ 205.150n 0 209.300n 0 209.350n {vdd} 213.100n {vdd}
+ 213.150n 0 217.560n 0 217.610n {vdd} 221.100n {vdd}
+ 221.150n 0 225.300n 0 225.350n {vdd} 229.100n {vdd}
+ 229.150n 0 233.560n 0 233.610n {vdd} 237.100n {vdd}
+ 237.150n 0 241.300n 0 241.350n {vdd} 245.100n {vdd}
+ 245.150n 0 249.560n 0 249.610n {vdd} 253.100n {vdd}
+ 253.150n 0 257.560n 0 257.610n {vdd} 261.100n {vdd}
+ 261.150n 0 265.300n 0 265.350n {vdd} 269.100n {vdd}
+ 269.150n 0 273.560n 0 273.610n {vdd} 277.100n {vdd}
+ 277.150n 0 281.300n 0 281.350n {vdd} 285.100n {vdd}
+ 285.150n 0 289.560n 0 289.610n {vdd} 293.100n {vdd}
+ 293.150n 0 297.300n 0 297.350n {vdd} 301.100n {vdd}
+ 301.150n 0 305.560n 0 305.610n {vdd} 309.100n {vdd}
+ 309.150n 0 313.300n 0 313.350n {vdd} 317.100n {vdd}
+ 317.150n 0 321.560n 0 321.610n {vdd} 325.100n {vdd}
+ 325.150n 0 329.300n 0 329.350n {vdd} 333.100n {vdd}
+ 333.150n 0 337.560n 0 337.610n {vdd} 341.100n {vdd}
+ 341.150n 0 345.300n 0 345.350n {vdd} 349.100n {vdd}
+ 349.150n 0 353.560n 0 353.610n {vdd} 357.100n {vdd}
+ 357.150n 0 361.300n 0 361.350n {vdd} 365.100n {vdd}
+ 365.150n 0 369.560n 0 369.610n {vdd} 373.100n {vdd}
+ 373.150n 0 377.300n 0 377.350n {vdd} 381.100n {vdd}
+ 381.150n 0 385.560n 0 385.610n {vdd} 389.100n {vdd}
+ 389.150n 0 393.300n 0 393.350n {vdd} 397.100n {vdd}
+ 397.150n 0 401.560n 0 401.610n {vdd} 405.100n {vdd}
+ 405.150n 0 409.300n 0 409.350n {vdd} 413.100n {vdd}
+ 413.150n 0 417.560n 0 417.610n {vdd} 421.100n {vdd}
+ 421.150n 0 425.300n 0 425.350n {vdd} 429.100n {vdd}
+ 429.150n 0 433.560n 0 433.610n {vdd} 437.100n {vdd}
+ 437.150n 0 441.300n 0 441.350n {vdd} 445.100n {vdd}
+ 445.150n 0 449.560n 0 449.610n {vdd} 453.100n {vdd}
+ 453.150n 0 457.300n 0 457.350n {vdd} 461.100n {vdd}
+ 461.150n 0 465.560n 0 465.610n {vdd} 469.100n {vdd}
+ 469.150n 0 473.300n 0 473.350n {vdd} 477.100n {vdd}
+ 477.150n 0 481.560n 0 481.610n {vdd} 485.100n {vdd}
+ 485.150n 0 489.300n 0 489.350n {vdd} 493.100n {vdd}
+ 493.150n 0 497.560n 0 497.610n {vdd} 501.100n {vdd}
+ 501.150n 0 505.300n 0 505.350n {vdd} 509.100n {vdd}
+ 509.150n 0 513.560n 0 513.610n {vdd} 517.100n {vdd}
+ 517.150n 0 521.560n 0 521.610n {vdd} 525.100n {vdd}
+ 525.150n 0)
vd d_src 0 pwl(0 0 16.000n 0 16.050n {vdd} 32.000n {vdd}
+ 32.050n 0 48.000n 0 48.050n {vdd} 64.000n {vdd}
+ 64.050n 0 80.000n 0 80.050n {vdd} 96.000n {vdd}
+ 96.050n 0 112.000n 0 112.050n {vdd} 128.000n {vdd}
+ 128.050n 0 144.000n 0 144.050n {vdd} 160.000n {vdd}
+ 160.050n 0 176.000n 0 176.050n {vdd} 192.000n {vdd}
+ 192.050n 0 208.000n 0 208.050n {vdd} 224.000n {vdd}
+ 224.050n 0 240.000n 0 240.050n {vdd} 280.000n {vdd}
+ 280.050n 0 296.000n 0 296.050n {vdd} 312.000n {vdd}
+ 312.050n 0 328.000n 0 328.050n {vdd} 344.000n {vdd}
+ 344.050n 0 360.000n 0 360.050n {vdd} 376.000n {vdd}
+ 376.050n 0 392.000n 0 392.050n {vdd} 408.000n {vdd}
+ 408.050n 0 424.000n 0 424.050n {vdd} 440.000n {vdd}
+ 440.050n 0 456.000n 0 456.050n {vdd} 472.000n {vdd}
+ 472.050n 0 488.000n 0 488.050n {vdd} 504.000n {vdd}
+ 504.050n 0)
vwl0 wl0_src 0 pwl(0 0 1.300n 0 1.350n {vdd} 5.000n {vdd}
+ 5.050n 0 25.300n 0 25.350n {vdd} 25.525n {vdd}
+ 25.575n 0 265.300n 0 265.350n {vdd} 269.000n {vdd}
+ 269.050n 0 289.300n 0 289.350n {vdd} 289.525n {vdd}
+ 289.575n 0)
vwl1 wl1_src 0 pwl(0 0 17.300n 0 17.350n {vdd} 21.000n {vdd}
+ 21.050n 0 41.300n 0 41.350n {vdd} 41.525n {vdd}
+ 41.575n 0 281.300n 0 281.350n {vdd} 285.000n {vdd}
+ 285.050n 0 305.300n 0 305.350n {vdd} 305.525n {vdd}
+ 305.575n 0)
vwl2 wl2_src 0 pwl(0 0 9.300n 0 9.350n {vdd} 9.525n {vdd}
+ 9.575n 0 33.300n 0 33.350n {vdd} 37.000n {vdd}
+ 37.050n 0 57.300n 0 57.350n {vdd} 57.525n {vdd}
+ 57.575n 0 273.300n 0 273.350n {vdd} 273.525n {vdd}
+ 273.575n 0 297.300n 0 297.350n {vdd} 301.000n {vdd}
+ 301.050n 0 321.300n 0 321.350n {vdd} 321.525n {vdd}
+ 321.575n 0)
vwl3 wl3_src 0 pwl(0 0 49.300n 0 49.350n {vdd} 53.000n {vdd}
+ 53.050n 0 73.300n 0 73.350n {vdd} 73.525n {vdd}
+ 73.575n 0 313.300n 0 313.350n {vdd} 317.000n {vdd}
+ 317.050n 0 337.300n 0 337.350n {vdd} 337.525n {vdd}
+ 337.575n 0)
vwl4 wl4_src 0 pwl(0 0 65.300n 0 65.350n {vdd} 69.000n {vdd}
+ 69.050n 0 89.300n 0 89.350n {vdd} 89.525n {vdd}
+ 89.575n 0 329.300n 0 329.350n {vdd} 333.000n {vdd}
+ 333.050n 0 353.300n 0 353.350n {vdd} 353.525n {vdd}
+ 353.575n 0)
vwl5 wl5_src 0 pwl(0 0 81.300n 0 81.350n {vdd} 85.000n {vdd}
+ 85.050n 0 105.300n 0 105.350n {vdd} 105.525n {vdd}
+ 105.575n 0 345.300n 0 345.350n {vdd} 349.000n {vdd}
+ 349.050n 0 369.300n 0 369.350n {vdd} 369.525n {vdd}
+ 369.575n 0)
vwl6 wl6_src 0 pwl(0 0 97.300n 0 97.350n {vdd} 101.000n {vdd}
+ 101.050n 0 121.300n 0 121.350n {vdd} 121.525n {vdd}
+ 121.575n 0 361.300n 0 361.350n {vdd} 365.000n {vdd}
+ 365.050n 0 385.300n 0 385.350n {vdd} 385.525n {vdd}
+ 385.575n 0)
vwl7 wl7_src 0 pwl(0 0 113.300n 0 113.350n {vdd} 117.000n {vdd}
+ 117.050n 0 137.300n 0 137.350n {vdd} 137.525n {vdd}
+ 137.575n 0 377.300n 0 377.350n {vdd} 381.000n {vdd}
+ 381.050n 0 401.300n 0 401.350n {vdd} 401.525n {vdd}
+ 401.575n 0)
vwl8 wl8_src 0 pwl(0 0 129.300n 0 129.350n {vdd} 133.000n {vdd}
+ 133.050n 0 153.300n 0 153.350n {vdd} 153.525n {vdd}
+ 153.575n 0 393.300n 0 393.350n {vdd} 397.000n {vdd}
+ 397.050n 0 417.300n 0 417.350n {vdd} 417.525n {vdd}
+ 417.575n 0)
vwl9 wl9_src 0 pwl(0 0 145.300n 0 145.350n {vdd} 149.000n {vdd}
+ 149.050n 0 169.300n 0 169.350n {vdd} 169.525n {vdd}
+ 169.575n 0 409.300n 0 409.350n {vdd} 413.000n {vdd}
+ 413.050n 0 433.300n 0 433.350n {vdd} 433.525n {vdd}
+ 433.575n 0)
vwl10 wl10_src 0 pwl(0 0 161.300n 0 161.350n {vdd} 165.000n {vdd}
+ 165.050n 0 185.300n 0 185.350n {vdd} 185.525n {vdd}
+ 185.575n 0 425.300n 0 425.350n {vdd} 429.000n {vdd}
+ 429.050n 0 449.300n 0 449.350n {vdd} 449.525n {vdd}
+ 449.575n 0)
vwl11 wl11_src 0 pwl(0 0 177.300n 0 177.350n {vdd} 181.000n {vdd}
+ 181.050n 0 201.300n 0 201.350n {vdd} 201.525n {vdd}
+ 201.575n 0 441.300n 0 441.350n {vdd} 445.000n {vdd}
+ 445.050n 0 465.300n 0 465.350n {vdd} 465.525n {vdd}
+ 465.575n 0)
vwl12 wl12_src 0 pwl(0 0 193.300n 0 193.350n {vdd} 197.000n {vdd}
+ 197.050n 0 217.300n 0 217.350n {vdd} 217.525n {vdd}
+ 217.575n 0 457.300n 0 457.350n {vdd} 461.000n {vdd}
+ 461.050n 0 481.300n 0 481.350n {vdd} 481.525n {vdd}
+ 481.575n 0)
vwl13 wl13_src 0 pwl(0 0 209.300n 0 209.350n {vdd} 213.000n {vdd}
+ 213.050n 0 233.300n 0 233.350n {vdd} 233.525n {vdd}
+ 233.575n 0 473.300n 0 473.350n {vdd} 477.000n {vdd}
+ 477.050n 0 497.300n 0 497.350n {vdd} 497.525n {vdd}
+ 497.575n 0)
vwl14 wl14_src 0 pwl(0 0 225.300n 0 225.350n {vdd} 229.000n {vdd}
+ 229.050n 0 249.300n 0 249.350n {vdd} 249.525n {vdd}
+ 249.575n 0 489.300n 0 489.350n {vdd} 493.000n {vdd}
+ 493.050n 0 513.300n 0 513.350n {vdd} 513.525n {vdd}
+ 513.575n 0)
vwl15 wl15_src 0 pwl(0 0 241.300n 0 241.350n {vdd} 245.000n {vdd}
+ 245.050n 0 257.300n 0 257.350n {vdd} 257.525n {vdd}
+ 257.575n 0 505.300n 0 505.350n {vdd} 509.000n {vdd}
+ 509.050n 0 521.300n 0 521.350n {vdd} 521.525n {vdd}
+ 521.575n 0)
xbpre_b pre_b_src 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbwden wden_src 0 0 vdd vdd wden sky130_fd_sc_hd__buf_2
xbsae sae_src 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbiso iso_src 0 0 vdd vdd iso sky130_fd_sc_hd__buf_2
xbd d_src 0 0 vdd vdd d sky130_fd_sc_hd__buf_2
xbwl0 wl0_src 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbwl1 wl1_src 0 0 vdd vdd wl1 sky130_fd_sc_hd__buf_2
xbwl2 wl2_src 0 0 vdd vdd wl2 sky130_fd_sc_hd__buf_2
xbwl3 wl3_src 0 0 vdd vdd wl3 sky130_fd_sc_hd__buf_2
xbwl4 wl4_src 0 0 vdd vdd wl4 sky130_fd_sc_hd__buf_2
xbwl5 wl5_src 0 0 vdd vdd wl5 sky130_fd_sc_hd__buf_2
xbwl6 wl6_src 0 0 vdd vdd wl6 sky130_fd_sc_hd__buf_2
xbwl7 wl7_src 0 0 vdd vdd wl7 sky130_fd_sc_hd__buf_2
xbwl8 wl8_src 0 0 vdd vdd wl8 sky130_fd_sc_hd__buf_2
xbwl9 wl9_src 0 0 vdd vdd wl9 sky130_fd_sc_hd__buf_2
xbwl10 wl10_src 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_2
xbwl11 wl11_src 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_2
xbwl12 wl12_src 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_2
xbwl13 wl13_src 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_2
xbwl14 wl14_src 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_2
xbwl15 wl15_src 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2

* the column alone; SO and SOB loaded by the output latch's input gates, about 1.5 um of
* 0.15 um gate each, 3 fF by hand estimate
xc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pre_b sae iso wden d so sob vdd 0 column
cso so 0 3f
csob sob 0 3f

* the read's strobe, and one at the architecture's budget for SAE to SO/SOB resolved at ss
* SAE copied without load and delayed 600 ps by a matched lossless line onto sae_d
esae_d sae_d_c 0 sae 0 2
rsae_d sae_d_c sae_d_t 1k
tsae_d sae_d_t 0 sae_d 0 z0=1k td=600p
rsae_d_end sae_d 0 1k
* SAE copied without load and delayed 300 ps by a matched lossless line onto sae_b
esae_b sae_b_c 0 sae 0 2
rsae_b sae_b_c sae_b_t 1k
tsae_b sae_b_t 0 sae_b 0 z0=1k td=300p
rsae_b_end sae_b 0 1k

.ic v(xc.x0.q)={vdd} v(xc.x0.qb)=0 v(xc.x1.q)=0 v(xc.x1.qb)={vdd}
.ic v(xc.x2.q)={vdd} v(xc.x2.qb)=0 v(xc.x3.q)=0 v(xc.x3.qb)={vdd}
.ic v(xc.x4.q)={vdd} v(xc.x4.qb)=0 v(xc.x5.q)=0 v(xc.x5.qb)={vdd}
.ic v(xc.x6.q)={vdd} v(xc.x6.qb)=0 v(xc.x7.q)=0 v(xc.x7.qb)={vdd}
.ic v(xc.x8.q)={vdd} v(xc.x8.qb)=0 v(xc.x9.q)=0 v(xc.x9.qb)={vdd}
.ic v(xc.x10.q)={vdd} v(xc.x10.qb)=0 v(xc.x11.q)=0 v(xc.x11.qb)={vdd}
.ic v(xc.x12.q)={vdd} v(xc.x12.qb)=0 v(xc.x13.q)=0 v(xc.x13.qb)={vdd}
.ic v(xc.x14.q)={vdd} v(xc.x14.qb)=0 v(xc.x15.q)=0 v(xc.x15.qb)={vdd}

.option reltol=1e-4
.save v(so) v(sob) v(sae) v(sae_d) v(sae_b) v(iso) v(wden) v(pre_b) v(d) v(xc.bl) v(xc.blb) v(xc.x15.q) v(xc.x15.qb) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.tran 50p 529.000n

* reads: SO - SOB 600 ps after SAE's 50% rise against the data the row holds, the same
* 300 ps after it (bud, no row), and the bitline split when SAE crosses half supply
.meas tran sepd1 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=9.000n
.meas tran sep1 param='sepd1'
.meas tran e1 param='sep1 > vdd/2 ? 0 : 1'
.meas tran budd1 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=9.000n
.meas tran bud1 param='budd1'
.meas tran bl1 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=9.000n
.meas tran blb1 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=9.000n
.meas tran dv1 param='abs(bl1-blb1)'
.meas tran sepd3 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=25.000n
.meas tran sep3 param='-sepd3'
.meas tran e3 param='sep3 > vdd/2 ? 0 : 1'
.meas tran budd3 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=25.000n
.meas tran bud3 param='-budd3'
.meas tran bl3 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=25.000n
.meas tran blb3 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=25.000n
.meas tran dv3 param='abs(bl3-blb3)'
.meas tran sepd5 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=41.000n
.meas tran sep5 param='sepd5'
.meas tran e5 param='sep5 > vdd/2 ? 0 : 1'
.meas tran budd5 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=41.000n
.meas tran bud5 param='budd5'
.meas tran bl5 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=41.000n
.meas tran blb5 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=41.000n
.meas tran dv5 param='abs(bl5-blb5)'
.meas tran sepd7 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=57.000n
.meas tran sep7 param='-sepd7'
.meas tran e7 param='sep7 > vdd/2 ? 0 : 1'
.meas tran budd7 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=57.000n
.meas tran bud7 param='-budd7'
.meas tran bl7 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=57.000n
.meas tran blb7 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=57.000n
.meas tran dv7 param='abs(bl7-blb7)'
.meas tran sepd9 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=73.000n
.meas tran sep9 param='sepd9'
.meas tran e9 param='sep9 > vdd/2 ? 0 : 1'
.meas tran budd9 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=73.000n
.meas tran bud9 param='budd9'
.meas tran bl9 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=73.000n
.meas tran blb9 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=73.000n
.meas tran dv9 param='abs(bl9-blb9)'
.meas tran sepd11 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=89.000n
.meas tran sep11 param='-sepd11'
.meas tran e11 param='sep11 > vdd/2 ? 0 : 1'
.meas tran budd11 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=89.000n
.meas tran bud11 param='-budd11'
.meas tran bl11 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=89.000n
.meas tran blb11 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=89.000n
.meas tran dv11 param='abs(bl11-blb11)'
.meas tran sepd13 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=105.000n
.meas tran sep13 param='sepd13'
.meas tran e13 param='sep13 > vdd/2 ? 0 : 1'
.meas tran budd13 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=105.000n
.meas tran bud13 param='budd13'
.meas tran bl13 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=105.000n
.meas tran blb13 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=105.000n
.meas tran dv13 param='abs(bl13-blb13)'
.meas tran sepd15 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=121.000n
.meas tran sep15 param='-sepd15'
.meas tran e15 param='sep15 > vdd/2 ? 0 : 1'
.meas tran budd15 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=121.000n
.meas tran bud15 param='-budd15'
.meas tran bl15 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=121.000n
.meas tran blb15 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=121.000n
.meas tran dv15 param='abs(bl15-blb15)'
.meas tran sepd17 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=137.000n
.meas tran sep17 param='sepd17'
.meas tran e17 param='sep17 > vdd/2 ? 0 : 1'
.meas tran budd17 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=137.000n
.meas tran bud17 param='budd17'
.meas tran bl17 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=137.000n
.meas tran blb17 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=137.000n
.meas tran dv17 param='abs(bl17-blb17)'
.meas tran sepd19 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=153.000n
.meas tran sep19 param='-sepd19'
.meas tran e19 param='sep19 > vdd/2 ? 0 : 1'
.meas tran budd19 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=153.000n
.meas tran bud19 param='-budd19'
.meas tran bl19 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=153.000n
.meas tran blb19 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=153.000n
.meas tran dv19 param='abs(bl19-blb19)'
.meas tran sepd21 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=169.000n
.meas tran sep21 param='sepd21'
.meas tran e21 param='sep21 > vdd/2 ? 0 : 1'
.meas tran budd21 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=169.000n
.meas tran bud21 param='budd21'
.meas tran bl21 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=169.000n
.meas tran blb21 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=169.000n
.meas tran dv21 param='abs(bl21-blb21)'
.meas tran sepd23 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=185.000n
.meas tran sep23 param='-sepd23'
.meas tran e23 param='sep23 > vdd/2 ? 0 : 1'
.meas tran budd23 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=185.000n
.meas tran bud23 param='-budd23'
.meas tran bl23 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=185.000n
.meas tran blb23 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=185.000n
.meas tran dv23 param='abs(bl23-blb23)'
.meas tran sepd25 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=201.000n
.meas tran sep25 param='sepd25'
.meas tran e25 param='sep25 > vdd/2 ? 0 : 1'
.meas tran budd25 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=201.000n
.meas tran bud25 param='budd25'
.meas tran bl25 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=201.000n
.meas tran blb25 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=201.000n
.meas tran dv25 param='abs(bl25-blb25)'
.meas tran sepd27 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=217.000n
.meas tran sep27 param='-sepd27'
.meas tran e27 param='sep27 > vdd/2 ? 0 : 1'
.meas tran budd27 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=217.000n
.meas tran bud27 param='-budd27'
.meas tran bl27 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=217.000n
.meas tran blb27 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=217.000n
.meas tran dv27 param='abs(bl27-blb27)'
.meas tran sepd29 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=233.000n
.meas tran sep29 param='sepd29'
.meas tran e29 param='sep29 > vdd/2 ? 0 : 1'
.meas tran budd29 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=233.000n
.meas tran bud29 param='budd29'
.meas tran bl29 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=233.000n
.meas tran blb29 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=233.000n
.meas tran dv29 param='abs(bl29-blb29)'
.meas tran sepd31 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=249.000n
.meas tran sep31 param='-sepd31'
.meas tran e31 param='sep31 > vdd/2 ? 0 : 1'
.meas tran budd31 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=249.000n
.meas tran bud31 param='-budd31'
.meas tran bl31 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=249.000n
.meas tran blb31 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=249.000n
.meas tran dv31 param='abs(bl31-blb31)'
.meas tran sepd32 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=257.000n
.meas tran sep32 param='sepd32'
.meas tran e32 param='sep32 > vdd/2 ? 0 : 1'
.meas tran budd32 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=257.000n
.meas tran bud32 param='budd32'
.meas tran bl32 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=257.000n
.meas tran blb32 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=257.000n
.meas tran dv32 param='abs(bl32-blb32)'
.meas tran sepd34 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=273.000n
.meas tran sep34 param='-sepd34'
.meas tran e34 param='sep34 > vdd/2 ? 0 : 1'
.meas tran budd34 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=273.000n
.meas tran bud34 param='-budd34'
.meas tran bl34 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=273.000n
.meas tran blb34 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=273.000n
.meas tran dv34 param='abs(bl34-blb34)'
.meas tran sepd36 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=289.000n
.meas tran sep36 param='sepd36'
.meas tran e36 param='sep36 > vdd/2 ? 0 : 1'
.meas tran budd36 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=289.000n
.meas tran bud36 param='budd36'
.meas tran bl36 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=289.000n
.meas tran blb36 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=289.000n
.meas tran dv36 param='abs(bl36-blb36)'
.meas tran sepd38 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=305.000n
.meas tran sep38 param='-sepd38'
.meas tran e38 param='sep38 > vdd/2 ? 0 : 1'
.meas tran budd38 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=305.000n
.meas tran bud38 param='-budd38'
.meas tran bl38 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=305.000n
.meas tran blb38 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=305.000n
.meas tran dv38 param='abs(bl38-blb38)'
.meas tran sepd40 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=321.000n
.meas tran sep40 param='sepd40'
.meas tran e40 param='sep40 > vdd/2 ? 0 : 1'
.meas tran budd40 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=321.000n
.meas tran bud40 param='budd40'
.meas tran bl40 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=321.000n
.meas tran blb40 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=321.000n
.meas tran dv40 param='abs(bl40-blb40)'
.meas tran sepd42 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=337.000n
.meas tran sep42 param='-sepd42'
.meas tran e42 param='sep42 > vdd/2 ? 0 : 1'
.meas tran budd42 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=337.000n
.meas tran bud42 param='-budd42'
.meas tran bl42 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=337.000n
.meas tran blb42 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=337.000n
.meas tran dv42 param='abs(bl42-blb42)'
.meas tran sepd44 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=353.000n
.meas tran sep44 param='sepd44'
.meas tran e44 param='sep44 > vdd/2 ? 0 : 1'
.meas tran budd44 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=353.000n
.meas tran bud44 param='budd44'
.meas tran bl44 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=353.000n
.meas tran blb44 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=353.000n
.meas tran dv44 param='abs(bl44-blb44)'
.meas tran sepd46 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=369.000n
.meas tran sep46 param='-sepd46'
.meas tran e46 param='sep46 > vdd/2 ? 0 : 1'
.meas tran budd46 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=369.000n
.meas tran bud46 param='-budd46'
.meas tran bl46 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=369.000n
.meas tran blb46 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=369.000n
.meas tran dv46 param='abs(bl46-blb46)'
.meas tran sepd48 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=385.000n
.meas tran sep48 param='sepd48'
.meas tran e48 param='sep48 > vdd/2 ? 0 : 1'
.meas tran budd48 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=385.000n
.meas tran bud48 param='budd48'
.meas tran bl48 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=385.000n
.meas tran blb48 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=385.000n
.meas tran dv48 param='abs(bl48-blb48)'
.meas tran sepd50 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=401.000n
.meas tran sep50 param='-sepd50'
.meas tran e50 param='sep50 > vdd/2 ? 0 : 1'
.meas tran budd50 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=401.000n
.meas tran bud50 param='-budd50'
.meas tran bl50 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=401.000n
.meas tran blb50 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=401.000n
.meas tran dv50 param='abs(bl50-blb50)'
.meas tran sepd52 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=417.000n
.meas tran sep52 param='sepd52'
.meas tran e52 param='sep52 > vdd/2 ? 0 : 1'
.meas tran budd52 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=417.000n
.meas tran bud52 param='budd52'
.meas tran bl52 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=417.000n
.meas tran blb52 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=417.000n
.meas tran dv52 param='abs(bl52-blb52)'
.meas tran sepd54 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=433.000n
.meas tran sep54 param='-sepd54'
.meas tran e54 param='sep54 > vdd/2 ? 0 : 1'
.meas tran budd54 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=433.000n
.meas tran bud54 param='-budd54'
.meas tran bl54 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=433.000n
.meas tran blb54 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=433.000n
.meas tran dv54 param='abs(bl54-blb54)'
.meas tran sepd56 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=449.000n
.meas tran sep56 param='sepd56'
.meas tran e56 param='sep56 > vdd/2 ? 0 : 1'
.meas tran budd56 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=449.000n
.meas tran bud56 param='budd56'
.meas tran bl56 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=449.000n
.meas tran blb56 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=449.000n
.meas tran dv56 param='abs(bl56-blb56)'
.meas tran sepd58 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=465.000n
.meas tran sep58 param='-sepd58'
.meas tran e58 param='sep58 > vdd/2 ? 0 : 1'
.meas tran budd58 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=465.000n
.meas tran bud58 param='-budd58'
.meas tran bl58 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=465.000n
.meas tran blb58 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=465.000n
.meas tran dv58 param='abs(bl58-blb58)'
.meas tran sepd60 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=481.000n
.meas tran sep60 param='sepd60'
.meas tran e60 param='sep60 > vdd/2 ? 0 : 1'
.meas tran budd60 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=481.000n
.meas tran bud60 param='budd60'
.meas tran bl60 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=481.000n
.meas tran blb60 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=481.000n
.meas tran dv60 param='abs(bl60-blb60)'
.meas tran sepd62 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=497.000n
.meas tran sep62 param='-sepd62'
.meas tran e62 param='sep62 > vdd/2 ? 0 : 1'
.meas tran budd62 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=497.000n
.meas tran bud62 param='-budd62'
.meas tran bl62 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=497.000n
.meas tran blb62 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=497.000n
.meas tran dv62 param='abs(bl62-blb62)'
.meas tran sepd64 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=513.000n
.meas tran sep64 param='sepd64'
.meas tran e64 param='sep64 > vdd/2 ? 0 : 1'
.meas tran budd64 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=513.000n
.meas tran bud64 param='budd64'
.meas tran bl64 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=513.000n
.meas tran blb64 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=513.000n
.meas tran dv64 param='abs(bl64-blb64)'
.meas tran sepd65 find par('v(so)-v(sob)') when v(sae_d)={vdd/2} rise=1 td=521.000n
.meas tran sep65 param='-sepd65'
.meas tran e65 param='sep65 > vdd/2 ? 0 : 1'
.meas tran budd65 find par('v(so)-v(sob)') when v(sae_b)={vdd/2} rise=1 td=521.000n
.meas tran bud65 param='-budd65'
.meas tran bl65 find v(xc.bl) when v(sae)={vdd/2} rise=1 td=521.000n
.meas tran blb65 find v(xc.blb) when v(sae)={vdd/2} rise=1 td=521.000n
.meas tran dv65 param='abs(bl65-blb65)'

* wrong bits over all reads; the least and largest split at SAE
.meas tran err_0 param='e1+e3+e5+e7+e9+e11+e13+e15'
.meas tran err_1 param='e17+e19+e21+e23+e25+e27+e29+e31'
.meas tran err_2 param='e32+e34+e36+e38+e40+e42+e44+e46'
.meas tran err_3 param='e48+e50+e52+e54+e56+e58+e60+e62'
.meas tran err_4 param='e64+e65'
.meas tran errors param='err_0+err_1+err_2+err_3+err_4'
.meas tran dvmin_0 param='min(min(min(min(min(min(min(dv1,dv3),dv5),dv7),dv9),dv11),dv13),dv15)'
.meas tran dvmin_1 param='min(min(min(min(min(min(min(dv17,dv19),dv21),dv23),dv25),dv27),dv29),dv31)'
.meas tran dvmin_2 param='min(min(min(min(min(min(min(dv32,dv34),dv36),dv38),dv40),dv42),dv44),dv46)'
.meas tran dvmin_3 param='min(min(min(min(min(min(min(dv48,dv50),dv52),dv54),dv56),dv58),dv60),dv62)'
.meas tran dvmin_4 param='min(dv64,dv65)'
.meas tran dv_sae_min_mv param='min(min(min(min(dvmin_0,dvmin_1),dvmin_2),dvmin_3),dvmin_4)*1e3'
.meas tran dvmax_0 param='max(max(max(max(max(max(max(dv1,dv3),dv5),dv7),dv9),dv11),dv13),dv15)'
.meas tran dvmax_1 param='max(max(max(max(max(max(max(dv17,dv19),dv21),dv23),dv25),dv27),dv29),dv31)'
.meas tran dvmax_2 param='max(max(max(max(max(max(max(dv32,dv34),dv36),dv38),dv40),dv42),dv44),dv46)'
.meas tran dvmax_3 param='max(max(max(max(max(max(max(dv48,dv50),dv52),dv54),dv56),dv58),dv60),dv62)'
.meas tran dvmax_4 param='max(dv64,dv65)'
.meas tran dv_sae_max_mv param='max(max(max(max(dvmax_0,dvmax_1),dvmax_2),dvmax_3),dvmax_4)*1e3'

* the least SO - SOB at the strobe in the direction of the data, over all reads
.meas tran sepmin_0 param='min(min(min(min(min(min(min(sep1,sep3),sep5),sep7),sep9),sep11),sep13),sep15)'
.meas tran sepmin_1 param='min(min(min(min(min(min(min(sep17,sep19),sep21),sep23),sep25),sep27),sep29),sep31)'
.meas tran sepmin_2 param='min(min(min(min(min(min(min(sep32,sep34),sep36),sep38),sep40),sep42),sep44),sep46)'
.meas tran sepmin_3 param='min(min(min(min(min(min(min(sep48,sep50),sep52),sep54),sep56),sep58),sep60),sep62)'
.meas tran sepmin_4 param='min(sep64,sep65)'
.meas tran sep_min_mv param='min(min(min(min(sepmin_0,sepmin_1),sepmin_2),sepmin_3),sepmin_4)*1e3'
* and at the budget, 300 ps after SAE: no row
.meas tran budmin_0 param='min(min(min(min(min(min(min(bud1,bud3),bud5),bud7),bud9),bud11),bud13),bud15)'
.meas tran budmin_1 param='min(min(min(min(min(min(min(bud17,bud19),bud21),bud23),bud25),bud27),bud29),bud31)'
.meas tran budmin_2 param='min(min(min(min(min(min(min(bud32,bud34),bud36),bud38),bud40),bud42),bud44),bud46)'
.meas tran budmin_3 param='min(min(min(min(min(min(min(bud48,bud50),bud52),bud54),bud56),bud58),bud60),bud62)'
.meas tran budmin_4 param='min(bud64,bud65)'
.meas tran sep_budget_min_mv param='min(min(min(min(budmin_0,budmin_1),budmin_2),budmin_3),budmin_4)*1e3'

* last read of row 15: SAE after the wordline's rise, the wordline's fall after SAE (50% points)
.meas tran t_wl_on when v(wl15)={vdd/2} rise=1 td=521.000n
.meas tran t_sae_on when v(sae)={vdd/2} rise=1 td=521.000n
.meas tran t_wl_off when v(wl15)={vdd/2} fall=1 td=521.000n
.meas tran sae_after_wl_ps param='(t_sae_on-t_wl_on)*1e12'
.meas tran wl_off_after_sae_ps param='(t_wl_off-t_sae_on)*1e12'
.end
