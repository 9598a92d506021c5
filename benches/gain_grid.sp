* the gain bench's points: iin2/iin3 at each iin3, so that iin2 stays within 5 to 200 ua, and iin1
compose iin3_list values 5u 10u 10u 17u 17u 17u 100u 100u 100u 200u 200u 200u
compose ratio_list values 1.0 0.5 1.0 0.3 0.6 1.0 0.3 0.6 1.0 0.3 0.6 1.0
compose iin1_list values 1u 5u 10u 20u 50u 100u 200u
