.. Written by python3 -m itasc.sizing --choose build/sizing --rst FILE from the sweep's tables. Do not edit.

Chosen: point 64, xor2 lvt pu 0.64 on 0.52 op 0.64: chain 177.83 ps, energy 43.19 fJ (17 of 90 points eligible, 90 in the grid)

.. csv-table:: Every point of the xor2 sweep
   :header: "Point", "Tree", "Pull-up (um)", "Output n (um)", "Output p (um)", "Chain (ps)", "Lone (ps)", "Energy (fJ)", "sf -40 C (ps)", "sf 125 C (ps)", "fs -40 C (ps)", "fs 125 C (ps)", "Quiescent sf (nA)", "Quiescent fs (nA)", "R VGND to tree source (ohm)", "R a0 (ohm)", "R a1 (ohm)", "R n1 (ohm)", "R n2 (ohm)", "Verdict"

   "1", "svt", "0.42", "0.52", "0.64", "216.89", "374.49", "39.57", "545.66", "476.08", "449.71", "489.03", "2.563", "59.9", "174.8", "270.4", "276.2", "1457", "1388", "flip_sf_m40_ps over, flip_fs_125_ps over"
   "2", "svt", "0.42", "0.52", "0.84", "217.22", "383.34", "41.01", "557.88", "488.38", "459.99", "501.32", "4.986", "77.87", "174.8", "270.4", "276.2", "1457", "1388", "flip_sf_m40_ps over, flip_sf_125_ps over, flip_fs_125_ps over"
   "3", "svt", "0.42", "0.52", "1.00", "219.48", "390.30", "42.07", "567.50", "497.99", "468.01", "510.94", "6.919", "89.46", "174.8", "270.4", "276.2", "1457", "1388", "flip_sf_m40_ps over, flip_sf_125_ps over, flip_fs_125_ps over"
   "4", "svt", "0.42", "0.74", "0.64", "218.08", "359.51", "41.58", "535.15", "461.93", "425.19", "460.67", "2.578", "59.9", "174.8", "270.4", "276.2", "1457", "1369", "flip_sf_m40_ps over"
   "5", "svt", "0.42", "0.74", "0.84", "214.74", "367.97", "43.02", "546.91", "473.64", "434.84", "472.19", "5.002", "77.89", "174.8", "270.4", "276.2", "1457", "1353", "flip_sf_m40_ps over"
   "6", "svt", "0.42", "0.74", "1.00", "215.28", "374.68", "44.08", "556.15", "482.83", "442.40", "481.28", "6.935", "89.48", "174.8", "270.4", "276.2", "1457", "1353", "flip_sf_m40_ps over, flip_sf_125_ps over, flip_fs_125_ps over"
   "7", "svt", "0.42", "1.00", "0.64", "223.27", "353.92", "43.75", "534.49", "457.69", "417.16", "450.26", "2.587", "59.91", "174.8", "270.4", "276.2", "1457", "1369", "flip_sf_m40_ps over"
   "8", "svt", "0.42", "1.00", "0.84", "216.91", "362.17", "45.19", "545.95", "469.05", "426.48", "461.41", "5.01", "77.9", "174.8", "270.4", "276.2", "1457", "1337", "flip_sf_m40_ps over"
   "9", "svt", "0.42", "1.00", "1.00", "216.01", "368.73", "46.26", "555.01", "477.94", "433.81", "470.22", "6.943", "89.49", "174.8", "270.4", "276.2", "1457", "1334", "flip_sf_m40_ps over"
   "10", "svt", "0.52", "0.52", "0.64", "206.57", "349.34", "41.98", "471.64", "433.06", "433.10", "478.26", "3.122", "70.41", "174.8", "270.4", "276.2", "1424", "1371", "eligible"
   "11", "svt", "0.52", "0.52", "0.84", "202.31", "357.43", "43.48", "482.15", "443.99", "442.81", "489.93", "5.546", "88.39", "174.8", "270.4", "276.2", "1424", "1371", "flip_sf_m40_ps over, flip_fs_125_ps over"
   "12", "svt", "0.52", "0.52", "1.00", "202.23", "363.80", "44.58", "490.30", "452.52", "450.35", "499.07", "7.479", "99.98", "174.8", "270.4", "276.2", "1424", "1371", "flip_sf_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "13", "svt", "0.52", "0.74", "0.64", "211.54", "334.84", "44.03", "460.46", "418.68", "409.15", "450.69", "3.138", "70.42", "174.8", "270.4", "276.2", "1424", "1352", "eligible"
   "14", "svt", "0.52", "0.74", "0.84", "203.40", "342.55", "45.52", "470.59", "429.12", "418.26", "461.66", "5.561", "88.4", "174.8", "270.4", "276.2", "1424", "1336", "eligible"
   "15", "svt", "0.52", "0.74", "1.00", "201.21", "348.70", "46.63", "478.44", "437.27", "425.42", "470.32", "7.495", "100", "174.8", "270.4", "276.2", "1424", "1336", "quiescent_fs_na over"
   "16", "svt", "0.52", "1.00", "0.64", "219.00", "329.41", "46.24", "458.58", "413.89", "401.24", "440.67", "3.146", "70.43", "174.8", "270.4", "276.2", "1424", "1352", "eligible"
   "17", "svt", "0.52", "1.00", "0.84", "208.08", "336.91", "47.74", "468.49", "424.04", "410.06", "451.31", "5.57", "88.41", "174.8", "270.4", "276.2", "1424", "1320", "eligible"
   "18", "svt", "0.52", "1.00", "1.00", "204.19", "342.93", "48.84", "476.15", "431.98", "417.05", "459.74", "7.503", "100", "174.8", "270.4", "276.2", "1424", "1301", "quiescent_fs_na over"
   "19", "svt", "0.64", "0.52", "0.64", "203.70", "323.54", "45.46", "407.40", "399.85", "412.93", "476.35", "4.311", "83.44", "174.8", "270.4", "276.2", "1390", "1356", "eligible"
   "20", "svt", "0.64", "0.52", "0.84", "194.32", "330.85", "47.06", "416.45", "409.72", "422.01", "487.52", "6.734", "101.4", "174.8", "270.4", "276.2", "1390", "1356", "flip_fs_125_ps over, quiescent_fs_na over"
   "21", "svt", "0.64", "0.52", "1.00", "191.04", "336.59", "48.23", "423.46", "417.41", "429.06", "496.24", "8.667", "113", "174.8", "270.4", "276.2", "1390", "1356", "flip_fs_125_ps over, quiescent_fs_na over"
   "22", "svt", "0.64", "0.74", "0.64", "211.64", "309.62", "47.57", "395.68", "385.33", "390.46", "450.03", "4.326", "83.45", "174.8", "270.4", "276.2", "1390", "1337", "eligible"
   "23", "svt", "0.64", "0.74", "0.84", "199.34", "316.56", "49.17", "404.43", "394.76", "398.85", "460.49", "6.75", "101.4", "174.8", "270.4", "276.2", "1390", "1321", "quiescent_fs_na over"
   "24", "svt", "0.64", "0.74", "1.00", "194.05", "322.10", "50.34", "411.20", "402.11", "405.41", "468.77", "8.683", "113", "174.8", "270.4", "276.2", "1390", "1321", "quiescent_fs_na over"
   "25", "svt", "0.64", "1.00", "0.64", "220.68", "304.45", "49.87", "392.84", "380.19", "383.42", "440.84", "4.335", "83.45", "174.8", "270.4", "276.2", "1390", "1337", "eligible"
   "26", "svt", "0.64", "1.00", "0.84", "206.50", "311.17", "51.46", "401.47", "389.41", "391.53", "450.96", "6.758", "101.4", "174.8", "270.4", "276.2", "1390", "1305", "quiescent_fs_na over"
   "27", "svt", "0.64", "1.00", "1.00", "199.77", "316.59", "52.65", "408.04", "396.62", "397.95", "459.08", "8.691", "113", "174.8", "270.4", "276.2", "1390", "1279", "quiescent_fs_na over"
   "28", "svt", "0.84", "0.52", "0.64", "218.55", "321.80", "52.04", "389.49", "395.97", "438.98", "530.77", "6.734", "101.4", "174.8", "270.4", "276.2", "1201", "1067", "flip_fs_125_ps over, quiescent_fs_na over"
   "29", "svt", "0.84", "0.52", "0.84", "205.22", "328.49", "53.74", "379.88", "404.93", "447.09", "541.63", "9.157", "119.4", "174.8", "270.4", "276.2", "1201", "1067", "flip_fs_125_ps over, quiescent_fs_na over"
   "30", "svt", "0.84", "0.52", "1.00", "199.19", "333.87", "55.02", "386.04", "412.05", "453.54", "550.31", "11.09", "131", "174.8", "270.4", "276.2", "1201", "1067", "flip_fs_125_ps over, quiescent_fs_na over"
   "31", "svt", "0.84", "0.74", "0.64", "228.97", "309.14", "54.26", "398.40", "392.95", "417.54", "505.20", "6.75", "101.4", "174.8", "270.4", "276.2", "1182", "1047", "flip_fs_125_ps over, quiescent_fs_na over"
   "32", "svt", "0.84", "0.74", "0.84", "213.42", "315.45", "55.97", "367.69", "390.16", "425.18", "515.43", "9.173", "119.4", "174.8", "270.4", "276.2", "1166", "1031", "flip_fs_125_ps over, quiescent_fs_na over"
   "33", "svt", "0.84", "0.74", "1.00", "205.82", "320.56", "57.25", "373.66", "397.07", "431.37", "523.76", "11.11", "131", "174.8", "270.4", "276.2", "1166", "1031", "flip_fs_125_ps over, quiescent_fs_na over"
   "34", "svt", "0.84", "1.00", "0.64", "239.56", "304.93", "56.69", "407.56", "402.62", "415.65", "500.44", "6.758", "101.4", "174.8", "270.4", "276.2", "1182", "1047", "flip_fs_125_ps over, quiescent_fs_na over"
   "35", "svt", "0.84", "1.00", "0.84", "222.63", "311.04", "58.4", "364.13", "384.92", "418.37", "506.44", "9.181", "119.4", "174.8", "270.4", "276.2", "1150", "1015", "flip_fs_125_ps over, quiescent_fs_na over"
   "36", "svt", "0.84", "1.00", "1.00", "213.98", "316.03", "59.69", "370.00", "391.68", "424.47", "514.62", "11.11", "131", "174.8", "270.4", "276.2", "1124", "989.5", "flip_fs_125_ps over, quiescent_fs_na over"
   "37", "svt", "1.00", "0.52", "0.64", "239.04", "335.23", "58.46", "404.72", "419.39", "497.69", "600.86", "8.667", "113", "174.8", "270.4", "276.2", "1175", "1061", "flip_fs_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "38", "svt", "1.00", "0.52", "0.84", "223.21", "341.71", "60.26", "367.73", "418.00", "504.96", "611.83", "11.09", "131", "174.8", "270.4", "276.2", "1175", "1061", "flip_fs_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "39", "svt", "1.00", "0.52", "1.00", "215.53", "346.81", "61.62", "373.42", "424.71", "510.79", "620.77", "13.02", "142.6", "174.8", "270.4", "276.2", "1175", "1061", "flip_fs_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "40", "svt", "1.00", "0.74", "0.64", "251.17", "323.05", "60.79", "414.01", "429.31", "479.68", "577.42", "8.683", "113", "174.8", "270.4", "276.2", "1156", "1041", "flip_fs_125_ps over, quiescent_fs_na over"
   "41", "svt", "1.00", "0.74", "0.84", "233.51", "329.19", "62.6", "356.41", "403.57", "483.34", "585.87", "11.11", "131", "174.8", "270.4", "276.2", "1140", "1025", "flip_fs_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "42", "svt", "1.00", "0.74", "1.00", "224.46", "334.09", "63.97", "361.01", "410.01", "488.96", "594.52", "13.04", "142.6", "174.8", "270.4", "276.2", "1140", "1025", "flip_fs_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "43", "svt", "1.00", "1.00", "0.64", "262.97", "319.23", "63.37", "423.64", "439.83", "489.90", "592.69", "8.691", "113", "174.8", "270.4", "276.2", "1156", "1041", "flip_fs_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "44", "svt", "1.00", "1.00", "0.84", "244.14", "325.17", "65.19", "364.13", "399.48", "476.82", "577.31", "11.11", "131", "174.8", "270.4", "276.2", "1124", "1009", "flip_fs_125_ps over, quiescent_fs_na over"
   "45", "svt", "1.00", "1.00", "1.00", "234.19", "329.96", "66.58", "357.20", "404.97", "482.36", "585.74", "13.05", "142.6", "174.8", "270.4", "276.2", "1098", "983.5", "flip_fs_m40_ps over, flip_fs_125_ps over, quiescent_fs_na over"
   "46", "lvt", "0.42", "0.52", "0.64", "203.83", "355.09", "38.09", "525.64", "450.49", "419.19", "448.67", "4.727", "60.01", "183.9", "274.8", "270", "1457", "1388", "flip_sf_m40_ps over"
   "47", "lvt", "0.42", "0.52", "0.84", "207.45", "363.54", "39.51", "537.54", "462.26", "428.84", "459.96", "7.152", "77.99", "183.9", "274.8", "270", "1457", "1388", "flip_sf_m40_ps over"
   "48", "lvt", "0.42", "0.52", "1.00", "210.89", "370.16", "40.55", "546.89", "471.45", "436.33", "468.77", "9.085", "89.57", "183.9", "274.8", "270", "1457", "1388", "flip_sf_m40_ps over"
   "49", "lvt", "0.42", "0.74", "0.64", "201.32", "339.63", "40.09", "514.69", "435.47", "394.22", "419.35", "4.743", "60.02", "183.9", "274.8", "270", "1457", "1369", "flip_sf_m40_ps over"
   "50", "lvt", "0.42", "0.74", "0.84", "202.20", "347.67", "41.51", "526.10", "446.65", "403.24", "429.86", "7.167", "78", "183.9", "274.8", "270", "1457", "1353", "flip_sf_m40_ps over"
   "51", "lvt", "0.42", "0.74", "1.00", "204.56", "354.03", "42.55", "535.11", "455.40", "410.26", "438.10", "9.101", "89.59", "183.9", "274.8", "270", "1457", "1353", "flip_sf_m40_ps over"
   "52", "lvt", "0.42", "1.00", "0.64", "203.71", "333.37", "42.25", "513.40", "430.12", "385.47", "407.68", "4.751", "60.02", "183.9", "274.8", "270", "1457", "1369", "flip_sf_m40_ps over"
   "53", "lvt", "0.42", "1.00", "0.84", "202.08", "341.17", "43.67", "524.55", "440.96", "394.12", "417.79", "7.175", "78.01", "183.9", "274.8", "270", "1457", "1337", "flip_sf_m40_ps over"
   "54", "lvt", "0.42", "1.00", "1.00", "203.39", "347.37", "44.7", "533.31", "449.43", "400.94", "425.74", "9.109", "89.6", "183.9", "274.8", "270", "1457", "1334", "flip_sf_m40_ps over"
   "55", "lvt", "0.52", "0.52", "0.64", "187.93", "328.55", "40.22", "451.53", "405.86", "399.31", "430.48", "5.287", "70.52", "183.9", "274.8", "270", "1424", "1371", "eligible"
   "56", "lvt", "0.52", "0.52", "0.84", "188.20", "336.21", "41.7", "461.70", "416.23", "408.33", "441.04", "7.711", "88.5", "183.9", "274.8", "270", "1424", "1371", "eligible"
   "57", "lvt", "0.52", "0.52", "1.00", "190.21", "342.21", "42.77", "469.57", "424.28", "415.31", "449.24", "9.644", "100.1", "183.9", "274.8", "270", "1424", "1371", "quiescent_fs_na over"
   "58", "lvt", "0.52", "0.74", "0.64", "189.23", "313.55", "42.25", "439.91", "390.66", "374.80", "401.73", "5.302", "70.53", "183.9", "274.8", "270", "1424", "1352", "eligible"
   "59", "lvt", "0.52", "0.74", "0.84", "185.83", "320.81", "43.72", "449.69", "400.50", "383.23", "411.57", "7.726", "88.51", "183.9", "274.8", "270", "1424", "1336", "eligible"
   "60", "lvt", "0.52", "0.74", "1.00", "186.15", "326.58", "44.79", "457.27", "408.16", "389.77", "419.29", "9.66", "100.1", "183.9", "274.8", "270", "1424", "1336", "quiescent_fs_na over"
   "61", "lvt", "0.52", "1.00", "0.64", "194.33", "307.42", "44.45", "437.45", "384.86", "366.00", "390.24", "5.311", "70.54", "183.9", "274.8", "270", "1424", "1352", "eligible"
   "62", "lvt", "0.52", "1.00", "0.84", "187.89", "314.46", "45.91", "447.01", "394.40", "374.14", "399.71", "7.735", "88.52", "183.9", "274.8", "270", "1424", "1320", "eligible"
   "63", "lvt", "0.52", "1.00", "1.00", "186.73", "320.09", "46.98", "454.39", "401.83", "380.51", "407.19", "9.668", "100.1", "183.9", "274.8", "270", "1424", "1301", "quiescent_fs_na over"
   "64", "lvt", "0.64", "0.52", "0.64", "177.83", "299.79", "43.19", "386.00", "369.12", "371.41", "413.66", "6.475", "83.55", "183.9", "274.8", "270", "1390", "1356", "chosen"
   "65", "lvt", "0.64", "0.52", "0.84", "172.87", "306.61", "44.75", "394.69", "378.32", "379.68", "423.51", "8.899", "101.5", "183.9", "274.8", "270", "1390", "1356", "quiescent_fs_na over"
   "66", "lvt", "0.64", "0.52", "1.00", "172.24", "311.95", "45.89", "401.38", "385.46", "386.03", "431.14", "10.83", "113.1", "183.9", "274.8", "270", "1390", "1356", "quiescent_fs_na over"
   "67", "lvt", "0.64", "0.74", "0.64", "183.20", "285.29", "45.27", "373.84", "353.69", "347.48", "385.46", "6.49", "83.56", "183.9", "274.8", "270", "1390", "1337", "eligible"
   "68", "lvt", "0.64", "0.74", "0.84", "174.62", "291.74", "46.83", "382.19", "362.44", "355.19", "394.63", "8.914", "101.5", "183.9", "274.8", "270", "1390", "1321", "quiescent_fs_na over"
   "69", "lvt", "0.64", "0.74", "1.00", "171.86", "296.86", "47.96", "388.66", "369.27", "361.20", "401.82", "10.85", "113.1", "183.9", "274.8", "270", "1390", "1321", "quiescent_fs_na over"
   "70", "lvt", "0.64", "1.00", "0.64", "190.76", "279.37", "47.53", "370.41", "347.51", "338.76", "374.12", "6.499", "83.57", "183.9", "274.8", "270", "1390", "1337", "eligible"
   "71", "lvt", "0.64", "1.00", "0.84", "179.64", "285.61", "49.07", "378.66", "356.02", "346.20", "382.98", "8.923", "101.5", "183.9", "274.8", "270", "1390", "1305", "quiescent_fs_na over"
   "72", "lvt", "0.64", "1.00", "1.00", "175.17", "290.57", "50.21", "384.92", "362.66", "352.03", "389.96", "10.86", "113.1", "183.9", "274.8", "270", "1390", "1279", "quiescent_fs_na over"
   "73", "lvt", "0.84", "0.52", "0.64", "182.66", "289.50", "48.52", "362.48", "354.87", "365.01", "425.30", "8.898", "101.5", "183.9", "274.8", "270", "1201", "1067", "quiescent_fs_na over"
   "74", "lvt", "0.84", "0.52", "0.84", "173.12", "295.64", "50.15", "354.13", "363.08", "372.52", "434.54", "11.32", "119.5", "183.9", "274.8", "270", "1201", "1067", "quiescent_fs_na over"
   "75", "lvt", "0.84", "0.52", "1.00", "169.54", "300.52", "51.37", "359.94", "369.56", "378.45", "441.84", "13.26", "131.1", "183.9", "274.8", "270", "1201", "1067", "quiescent_fs_na over"
   "76", "lvt", "0.84", "0.74", "0.64", "190.94", "275.66", "50.68", "370.96", "347.43", "341.82", "397.79", "8.914", "101.5", "183.9", "274.8", "270", "1182", "1047", "quiescent_fs_na over"
   "77", "lvt", "0.84", "0.74", "0.84", "178.55", "281.44", "52.3", "341.40", "347.26", "348.83", "406.43", "11.34", "119.5", "183.9", "274.8", "270", "1166", "1031", "quiescent_fs_na over"
   "78", "lvt", "0.84", "0.74", "1.00", "173.07", "286.11", "53.52", "347.01", "353.47", "354.45", "413.39", "13.27", "131.1", "183.9", "274.8", "270", "1166", "1031", "quiescent_fs_na over"
   "79", "lvt", "0.84", "1.00", "0.64", "200.04", "270.16", "53.02", "379.52", "355.77", "340.62", "386.95", "8.922", "101.6", "183.9", "274.8", "270", "1182", "1047", "quiescent_fs_na over"
   "80", "lvt", "0.84", "1.00", "0.84", "185.82", "275.72", "54.64", "337.20", "340.76", "340.15", "395.29", "11.35", "119.5", "183.9", "274.8", "270", "1150", "1015", "quiescent_fs_na over"
   "81", "lvt", "0.84", "1.00", "1.00", "179.01", "280.28", "55.86", "342.71", "346.85", "345.66", "402.06", "13.28", "131.1", "183.9", "274.8", "270", "1124", "989.5", "quiescent_fs_na over"
   "82", "lvt", "1.00", "0.52", "0.64", "192.29", "289.14", "53.28", "372.28", "359.07", "374.57", "448.04", "10.83", "113.1", "183.9", "274.8", "270", "1175", "1061", "quiescent_fs_na over"
   "83", "lvt", "1.00", "0.52", "0.84", "180.32", "295.01", "54.99", "337.45", "361.89", "381.55", "457.06", "13.25", "131.1", "183.9", "274.8", "270", "1175", "1061", "quiescent_fs_na over"
   "84", "lvt", "1.00", "0.52", "1.00", "175.12", "299.63", "56.26", "342.78", "368.01", "387.00", "464.21", "15.19", "142.7", "183.9", "274.8", "270", "1175", "1061", "quiescent_fs_na over"
   "85", "lvt", "1.00", "0.74", "0.64", "202.06", "275.69", "55.5", "381.08", "367.58", "357.79", "420.91", "10.85", "113.1", "183.9", "274.8", "270", "1156", "1041", "quiescent_fs_na over"
   "86", "lvt", "1.00", "0.74", "0.84", "187.69", "281.19", "57.21", "324.60", "346.11", "358.80", "429.31", "13.27", "131.1", "183.9", "274.8", "270", "1140", "1025", "quiescent_fs_na over"
   "87", "lvt", "1.00", "0.74", "1.00", "180.77", "285.61", "58.49", "329.71", "351.98", "363.92", "436.11", "15.2", "142.7", "183.9", "274.8", "270", "1140", "1025", "quiescent_fs_na over"
   "88", "lvt", "1.00", "1.00", "0.64", "211.91", "270.49", "57.94", "389.99", "376.41", "366.33", "424.76", "10.86", "113.1", "183.9", "274.8", "270", "1156", "1041", "quiescent_fs_na over"
   "89", "lvt", "1.00", "1.00", "0.84", "196.07", "275.79", "59.65", "330.10", "339.64", "350.80", "418.47", "13.28", "131.1", "183.9", "274.8", "270", "1124", "1009", "quiescent_fs_na over"
   "90", "lvt", "1.00", "1.00", "1.00", "188.04", "280.09", "60.94", "325.13", "345.40", "355.79", "425.14", "15.21", "142.7", "183.9", "274.8", "270", "1098", "983.5", "quiescent_fs_na over"

Chosen: point 64, ao21 lvt pu 0.64 on 0.52 op 0.64: chain 120.32 ps, energy 43.33 fJ (35 of 90 points eligible, 90 in the grid)

.. csv-table:: Every point of the ao21 sweep
   :header: "Point", "Tree", "Pull-up (um)", "Output n (um)", "Output p (um)", "Chain (ps)", "Lone (ps)", "Energy (fJ)", "sf -40 C (ps)", "sf 125 C (ps)", "fs -40 C (ps)", "fs 125 C (ps)", "Quiescent sf (nA)", "Quiescent fs (nA)", "R VGND to tree source (ohm)", "R m1 (ohm)", "R m2 (ohm)", "R n1 (ohm)", "R n2 (ohm)", "Verdict"

   "1", "svt", "0.42", "0.52", "0.64", "158.62", "322.81", "39.49", "463.28", "412.73", "392.59", "430.67", "2.474", "59.89", "159.4", "47.14", "270.4", "1457", "1388", "eligible"
   "2", "svt", "0.42", "0.52", "0.84", "163.69", "331.47", "40.94", "475.36", "424.66", "402.61", "442.59", "4.897", "77.87", "159.4", "47.14", "270.4", "1457", "1388", "eligible"
   "3", "svt", "0.42", "0.52", "1.00", "167.78", "338.23", "41.99", "484.82", "433.89", "410.39", "451.84", "6.83", "89.46", "159.4", "47.14", "270.4", "1457", "1388", "flip_sf_m40_ps over"
   "4", "svt", "0.42", "0.74", "0.64", "154.39", "309.46", "41.51", "452.96", "399.58", "368.45", "403.94", "2.489", "59.9", "159.4", "47.14", "270.4", "1457", "1369", "eligible"
   "5", "svt", "0.42", "0.74", "0.84", "158.72", "317.66", "42.95", "464.60", "410.91", "377.81", "415.10", "4.913", "77.88", "159.4", "47.14", "270.4", "1457", "1353", "eligible"
   "6", "svt", "0.42", "0.74", "1.00", "162.28", "324.16", "44", "473.70", "419.72", "385.17", "423.83", "6.846", "89.47", "159.4", "47.14", "270.4", "1457", "1353", "eligible"
   "7", "svt", "0.42", "1.00", "0.64", "153.99", "304.83", "43.68", "452.65", "395.90", "361.10", "394.40", "2.498", "59.91", "159.4", "47.14", "270.4", "1457", "1369", "eligible"
   "8", "svt", "0.42", "1.00", "0.84", "157.72", "312.77", "45.12", "463.87", "406.91", "370.08", "405.16", "4.921", "77.89", "159.4", "47.14", "270.4", "1457", "1337", "eligible"
   "9", "svt", "0.42", "1.00", "1.00", "160.85", "319.10", "46.16", "472.62", "415.45", "377.14", "413.62", "6.854", "89.48", "159.4", "47.14", "270.4", "1457", "1334", "eligible"
   "10", "svt", "0.52", "0.52", "0.64", "141.28", "302.40", "42.04", "402.97", "377.60", "377.82", "422.28", "3.034", "70.4", "159.4", "47.14", "270.4", "1424", "1371", "eligible"
   "11", "svt", "0.52", "0.52", "0.84", "144.96", "310.28", "43.54", "413.34", "388.21", "387.22", "433.58", "5.457", "88.38", "159.4", "47.14", "270.4", "1424", "1371", "eligible"
   "12", "svt", "0.52", "0.52", "1.00", "148.03", "316.43", "44.63", "421.37", "396.42", "394.50", "442.35", "7.39", "99.97", "159.4", "47.14", "270.4", "1424", "1371", "quiescent_fs_na over"
   "13", "svt", "0.52", "0.74", "0.64", "138.30", "289.19", "44.09", "391.85", "363.88", "355.48", "395.85", "3.049", "70.41", "159.4", "47.14", "270.4", "1424", "1352", "eligible"
   "14", "svt", "0.52", "0.74", "0.84", "141.01", "296.63", "45.59", "401.83", "373.99", "364.26", "406.44", "5.473", "88.4", "159.4", "47.14", "270.4", "1424", "1336", "eligible"
   "15", "svt", "0.52", "0.74", "1.00", "143.53", "302.53", "46.68", "409.58", "381.83", "371.10", "414.78", "7.406", "99.99", "159.4", "47.14", "270.4", "1424", "1336", "quiescent_fs_na over"
   "16", "svt", "0.52", "1.00", "0.64", "139.59", "284.49", "46.31", "390.10", "359.49", "348.28", "386.37", "3.057", "70.42", "159.4", "47.14", "270.4", "1424", "1352", "eligible"
   "17", "svt", "0.52", "1.00", "0.84", "140.68", "291.67", "47.8", "399.81", "369.31", "356.79", "396.61", "5.481", "88.4", "159.4", "47.14", "270.4", "1424", "1320", "eligible"
   "18", "svt", "0.52", "1.00", "1.00", "142.76", "297.42", "48.88", "407.28", "376.95", "363.43", "404.71", "7.414", "100", "159.4", "47.14", "270.4", "1424", "1301", "quiescent_fs_na over"
   "19", "svt", "0.64", "0.52", "0.64", "129.37", "280.86", "45.59", "350.03", "350.09", "361.07", "419.19", "4.222", "83.43", "159.4", "47.14", "270.4", "1390", "1356", "eligible"
   "20", "svt", "0.64", "0.52", "0.84", "128.63", "288.29", "47.22", "358.81", "359.91", "370.16", "430.62", "6.645", "101.4", "159.4", "47.14", "270.4", "1390", "1356", "quiescent_fs_na over"
   "21", "svt", "0.64", "0.52", "1.00", "130.21", "293.80", "48.38", "365.66", "367.29", "376.84", "438.98", "8.578", "113", "159.4", "47.14", "270.4", "1390", "1356", "quiescent_fs_na over"
   "22", "svt", "0.64", "0.74", "0.64", "131.37", "267.87", "47.71", "356.10", "335.94", "339.01", "393.08", "4.237", "83.44", "159.4", "47.14", "270.4", "1390", "1337", "eligible"
   "23", "svt", "0.64", "0.74", "0.84", "128.24", "274.87", "49.33", "346.75", "345.32", "347.52", "403.82", "6.661", "101.4", "159.4", "47.14", "270.4", "1390", "1321", "quiescent_fs_na over"
   "24", "svt", "0.64", "0.74", "1.00", "128.14", "280.14", "50.49", "353.37", "352.37", "353.84", "411.79", "8.594", "113", "159.4", "47.14", "270.4", "1390", "1321", "quiescent_fs_na over"
   "25", "svt", "0.64", "1.00", "0.64", "136.30", "263.22", "50.01", "364.63", "337.50", "331.80", "383.75", "4.246", "83.45", "159.4", "47.14", "270.4", "1390", "1337", "eligible"
   "26", "svt", "0.64", "1.00", "0.84", "130.95", "269.92", "51.62", "343.95", "340.07", "339.97", "394.12", "6.669", "101.4", "159.4", "47.14", "270.4", "1390", "1305", "quiescent_fs_na over"
   "27", "svt", "0.64", "1.00", "1.00", "129.88", "275.06", "52.77", "350.34", "347.00", "346.16", "401.90", "8.602", "113", "159.4", "47.14", "270.4", "1390", "1279", "quiescent_fs_na over"
   "28", "svt", "0.84", "0.52", "0.64", "138.82", "279.11", "52.65", "361.24", "348.08", "381.28", "457.92", "6.645", "101.4", "159.4", "47.14", "270.4", "1201", "1067", "quiescent_fs_na over"
   "29", "svt", "0.84", "0.52", "0.84", "130.92", "285.54", "54.32", "328.01", "355.30", "388.65", "468.29", "9.069", "119.4", "159.4", "47.14", "270.4", "1201", "1067", "quiescent_fs_na over"
   "30", "svt", "0.84", "0.52", "1.00", "128.52", "290.93", "55.59", "333.90", "362.35", "394.67", "477.25", "11", "131", "159.4", "47.14", "270.4", "1201", "1067", "quiescent_fs_na over"
   "31", "svt", "0.84", "0.74", "0.64", "146.74", "266.51", "54.86", "370.67", "357.33", "365.82", "432.34", "6.661", "101.4", "159.4", "47.14", "270.4", "1182", "1047", "quiescent_fs_na over"
   "32", "svt", "0.84", "0.74", "0.84", "135.43", "272.55", "56.53", "316.23", "340.56", "366.01", "442.07", "9.084", "119.4", "159.4", "47.14", "270.4", "1166", "1031", "quiescent_fs_na over"
   "33", "svt", "0.84", "0.74", "1.00", "131.29", "277.71", "57.8", "321.88", "347.35", "371.73", "450.68", "11.02", "131", "159.4", "47.14", "270.4", "1166", "1031", "quiescent_fs_na over"
   "34", "svt", "0.84", "1.00", "0.64", "156.31", "262.17", "57.28", "380.18", "366.98", "375.01", "438.49", "6.669", "101.4", "159.4", "47.14", "270.4", "1182", "1047", "quiescent_fs_na over"
   "35", "svt", "0.84", "1.00", "0.84", "142.19", "267.98", "58.95", "320.80", "335.26", "358.54", "432.98", "9.092", "119.4", "159.4", "47.14", "270.4", "1150", "1015", "quiescent_fs_na over"
   "36", "svt", "0.84", "1.00", "1.00", "136.57", "272.93", "60.21", "318.30", "341.81", "364.00", "441.30", "11.03", "131", "159.4", "47.14", "270.4", "1124", "989.5", "quiescent_fs_na over"
   "37", "svt", "1.00", "0.52", "0.64", "159.57", "286.98", "59.33", "375.04", "379.81", "441.29", "508.48", "8.578", "113", "159.4", "47.14", "270.4", "1175", "1061", "flip_fs_125_ps over, quiescent_fs_na over"
   "38", "svt", "1.00", "0.52", "0.84", "146.01", "293.18", "61.08", "319.03", "363.97", "446.73", "519.12", "11", "131", "159.4", "47.14", "270.4", "1175", "1061", "flip_fs_125_ps over, quiescent_fs_na over"
   "39", "svt", "1.00", "0.52", "1.00", "140.36", "298.05", "62.39", "322.95", "370.37", "451.18", "527.62", "12.93", "142.6", "159.4", "47.14", "270.4", "1175", "1061", "flip_fs_125_ps over, quiescent_fs_na over"
   "40", "svt", "1.00", "0.74", "0.64", "171.45", "274.52", "61.63", "384.69", "389.58", "437.02", "498.12", "8.594", "113", "159.4", "47.14", "270.4", "1156", "1041", "flip_fs_125_ps over, quiescent_fs_na over"
   "41", "svt", "1.00", "0.74", "0.84", "154.64", "280.34", "63.39", "326.60", "350.63", "423.73", "493.08", "11.02", "131", "159.4", "47.14", "270.4", "1140", "1025", "flip_fs_125_ps over, quiescent_fs_na over"
   "42", "svt", "1.00", "0.74", "1.00", "147.04", "284.63", "64.65", "310.69", "355.39", "427.13", "501.00", "12.95", "142.6", "159.4", "47.14", "270.4", "1140", "1025", "flip_fs_125_ps over, quiescent_fs_na over"
   "43", "svt", "1.00", "1.00", "0.64", "183.70", "276.80", "64.12", "394.09", "399.53", "444.77", "511.65", "8.602", "113", "159.4", "47.14", "270.4", "1156", "1041", "flip_fs_125_ps over, quiescent_fs_na over"
   "44", "svt", "1.00", "1.00", "0.84", "164.57", "275.72", "65.89", "334.00", "359.42", "414.85", "487.81", "11.03", "131", "159.4", "47.14", "270.4", "1124", "1009", "flip_fs_125_ps over, quiescent_fs_na over"
   "45", "svt", "1.00", "1.00", "1.00", "155.42", "280.25", "67.21", "306.89", "349.98", "419.21", "492.01", "12.96", "142.6", "159.4", "47.14", "270.4", "1098", "983.5", "flip_fs_125_ps over, quiescent_fs_na over"
   "46", "lvt", "0.42", "0.52", "0.64", "155.51", "303.94", "37.99", "442.71", "389.02", "365.39", "393.51", "4.12", "59.96", "169.6", "47.14", "274.8", "1457", "1388", "eligible"
   "47", "lvt", "0.42", "0.52", "0.84", "160.98", "312.23", "39.43", "454.50", "400.41", "374.86", "404.50", "6.544", "77.94", "169.6", "47.14", "274.8", "1457", "1388", "eligible"
   "48", "lvt", "0.42", "0.52", "1.00", "165.25", "318.68", "40.47", "463.71", "409.21", "382.16", "413.05", "8.478", "89.53", "169.6", "47.14", "274.8", "1457", "1388", "eligible"
   "49", "lvt", "0.42", "0.74", "0.64", "150.53", "290.15", "40.01", "432.31", "375.09", "340.84", "365.07", "4.136", "59.97", "169.6", "47.14", "274.8", "1457", "1369", "eligible"
   "50", "lvt", "0.42", "0.74", "0.84", "155.33", "297.97", "41.44", "443.50", "385.86", "349.64", "375.25", "6.56", "77.95", "169.6", "47.14", "274.8", "1457", "1353", "eligible"
   "51", "lvt", "0.42", "0.74", "1.00", "159.17", "304.13", "42.47", "452.26", "394.23", "356.52", "383.19", "8.494", "89.54", "169.6", "47.14", "274.8", "1457", "1353", "eligible"
   "52", "lvt", "0.42", "1.00", "0.64", "149.64", "284.92", "42.17", "432.00", "370.43", "332.14", "354.34", "4.144", "59.97", "169.6", "47.14", "274.8", "1457", "1369", "eligible"
   "53", "lvt", "0.42", "1.00", "0.84", "153.73", "292.46", "43.6", "442.95", "380.88", "340.64", "364.09", "6.568", "77.96", "169.6", "47.14", "274.8", "1457", "1337", "eligible"
   "54", "lvt", "0.42", "1.00", "1.00", "157.20", "298.44", "44.63", "451.32", "388.96", "347.29", "371.75", "8.502", "89.55", "169.6", "47.14", "274.8", "1457", "1334", "eligible"
   "55", "lvt", "0.52", "0.52", "0.64", "137.43", "282.43", "40.27", "383.20", "352.54", "348.53", "378.32", "4.68", "70.47", "169.6", "47.14", "274.8", "1424", "1371", "eligible"
   "56", "lvt", "0.52", "0.52", "0.84", "141.75", "289.92", "41.76", "393.25", "362.58", "357.36", "388.56", "7.104", "88.45", "169.6", "47.14", "274.8", "1424", "1371", "eligible"
   "57", "lvt", "0.52", "0.52", "1.00", "145.18", "295.73", "42.84", "401.04", "370.30", "364.15", "396.44", "9.037", "100", "169.6", "47.14", "274.8", "1424", "1371", "quiescent_fs_na over"
   "58", "lvt", "0.52", "0.74", "0.64", "133.21", "268.77", "42.31", "371.74", "338.07", "324.29", "350.83", "4.695", "70.48", "169.6", "47.14", "274.8", "1424", "1352", "eligible"
   "59", "lvt", "0.52", "0.74", "0.84", "136.83", "275.81", "43.79", "381.41", "347.60", "332.51", "360.33", "7.119", "88.46", "169.6", "47.14", "274.8", "1424", "1336", "eligible"
   "60", "lvt", "0.52", "0.74", "1.00", "139.76", "281.34", "44.86", "388.90", "354.95", "338.91", "367.74", "9.053", "100.1", "169.6", "47.14", "274.8", "1424", "1336", "quiescent_fs_na over"
   "61", "lvt", "0.52", "1.00", "0.64", "132.97", "263.46", "44.51", "369.67", "332.75", "315.54", "339.99", "4.704", "70.49", "169.6", "47.14", "274.8", "1424", "1352", "eligible"
   "62", "lvt", "0.52", "1.00", "0.84", "135.64", "270.21", "45.98", "379.03", "341.93", "323.45", "349.14", "7.128", "88.47", "169.6", "47.14", "274.8", "1424", "1320", "eligible"
   "63", "lvt", "0.52", "1.00", "1.00", "138.16", "275.60", "47.05", "386.11", "349.09", "329.64", "356.29", "9.061", "100.1", "169.6", "47.14", "274.8", "1424", "1301", "quiescent_fs_na over"
   "64", "lvt", "0.64", "0.52", "0.64", "120.32", "258.71", "43.33", "330.13", "322.26", "324.32", "364.26", "5.868", "83.5", "169.6", "47.14", "274.8", "1390", "1356", "chosen"
   "65", "lvt", "0.64", "0.52", "0.84", "122.83", "265.62", "44.93", "338.58", "331.36", "332.49", "374.24", "8.292", "101.5", "169.6", "47.14", "274.8", "1390", "1356", "quiescent_fs_na over"
   "66", "lvt", "0.64", "0.52", "1.00", "125.16", "270.76", "46.07", "345.16", "338.18", "338.66", "381.55", "10.23", "113.1", "169.6", "47.14", "274.8", "1390", "1356", "quiescent_fs_na over"
   "67", "lvt", "0.64", "0.74", "0.64", "119.11", "245.22", "45.43", "337.19", "307.35", "300.63", "336.88", "5.884", "83.51", "169.6", "47.14", "274.8", "1390", "1337", "eligible"
   "68", "lvt", "0.64", "0.74", "0.84", "119.43", "251.68", "47.02", "326.10", "315.93", "308.15", "346.14", "8.307", "101.5", "169.6", "47.14", "274.8", "1390", "1321", "quiescent_fs_na over"
   "69", "lvt", "0.64", "0.74", "1.00", "121.06", "256.57", "48.15", "332.44", "322.46", "313.89", "353.05", "10.24", "113.1", "169.6", "47.14", "274.8", "1390", "1321", "quiescent_fs_na over"
   "70", "lvt", "0.64", "1.00", "0.64", "120.81", "240.09", "47.71", "345.78", "309.33", "292.63", "326.46", "5.892", "83.52", "169.6", "47.14", "274.8", "1390", "1337", "eligible"
   "71", "lvt", "0.64", "1.00", "0.84", "119.89", "246.06", "49.26", "322.42", "309.73", "299.67", "334.89", "8.316", "101.5", "169.6", "47.14", "274.8", "1390", "1305", "quiescent_fs_na over"
   "72", "lvt", "0.64", "1.00", "1.00", "120.68", "250.80", "50.39", "328.62", "316.06", "305.24", "341.57", "10.25", "113.1", "169.6", "47.14", "274.8", "1390", "1279", "quiescent_fs_na over"
   "73", "lvt", "0.84", "0.52", "0.64", "117.34", "250.39", "49.12", "338.60", "310.95", "318.28", "373.33", "8.292", "101.5", "169.6", "47.14", "274.8", "1201", "1067", "quiescent_fs_na over"
   "74", "lvt", "0.84", "0.52", "0.84", "114.87", "256.34", "50.75", "304.88", "318.68", "325.40", "382.16", "10.72", "119.5", "169.6", "47.14", "274.8", "1201", "1067", "quiescent_fs_na over"
   "75", "lvt", "0.84", "0.52", "1.00", "114.87", "261.19", "51.98", "310.47", "325.01", "331.21", "389.53", "12.65", "131.1", "169.6", "47.14", "274.8", "1201", "1067", "quiescent_fs_na over"
   "76", "lvt", "0.84", "0.74", "0.64", "120.43", "237.15", "51.28", "347.71", "319.22", "302.58", "346.21", "8.307", "101.5", "169.6", "47.14", "274.8", "1182", "1047", "quiescent_fs_na over"
   "77", "lvt", "0.84", "0.74", "0.84", "115.27", "242.69", "52.9", "292.06", "303.02", "302.27", "354.40", "10.73", "119.5", "169.6", "47.14", "274.8", "1166", "1031", "quiescent_fs_na over"
   "78", "lvt", "0.84", "0.74", "1.00", "114.09", "247.30", "54.12", "297.42", "309.07", "307.76", "361.39", "12.66", "131.1", "169.6", "47.14", "274.8", "1166", "1031", "quiescent_fs_na over"
   "79", "lvt", "0.84", "1.00", "0.64", "126.14", "231.99", "53.62", "356.73", "327.67", "310.67", "343.28", "8.316", "101.5", "169.6", "47.14", "274.8", "1182", "1047", "quiescent_fs_na over"
   "80", "lvt", "0.84", "1.00", "0.84", "118.39", "237.28", "55.24", "296.98", "296.56", "293.86", "343.41", "10.74", "119.5", "169.6", "47.14", "274.8", "1150", "1015", "quiescent_fs_na over"
   "81", "lvt", "0.84", "1.00", "1.00", "116.11", "241.70", "56.45", "293.02", "302.40", "299.14", "350.12", "12.67", "131.1", "169.6", "47.14", "274.8", "1124", "989.5", "quiescent_fs_na over"
   "82", "lvt", "1.00", "0.52", "0.64", "124.85", "249.66", "54.16", "347.51", "328.57", "327.29", "389.96", "10.22", "113.1", "169.6", "47.14", "274.8", "1175", "1061", "quiescent_fs_na over"
   "83", "lvt", "1.00", "0.52", "0.84", "117.86", "255.33", "55.86", "291.41", "317.39", "333.91", "398.65", "12.65", "131.1", "169.6", "47.14", "274.8", "1175", "1061", "quiescent_fs_na over"
   "84", "lvt", "1.00", "0.52", "1.00", "115.75", "259.70", "57.11", "295.63", "323.12", "339.16", "405.37", "14.58", "142.6", "169.6", "47.14", "274.8", "1175", "1061", "quiescent_fs_na over"
   "85", "lvt", "1.00", "0.74", "0.64", "131.78", "236.57", "56.38", "356.79", "337.10", "325.66", "367.69", "10.24", "113.1", "169.6", "47.14", "274.8", "1156", "1041", "quiescent_fs_na over"
   "86", "lvt", "1.00", "0.74", "0.84", "121.42", "241.84", "58.07", "298.52", "301.61", "310.60", "371.03", "12.66", "131.1", "169.6", "47.14", "274.8", "1140", "1025", "quiescent_fs_na over"
   "87", "lvt", "1.00", "0.74", "1.00", "117.58", "245.94", "59.27", "282.51", "307.04", "315.03", "377.33", "14.6", "142.7", "169.6", "47.14", "274.8", "1140", "1025", "quiescent_fs_na over"
   "88", "lvt", "1.00", "1.00", "0.64", "140.38", "235.65", "58.81", "365.97", "346.08", "334.00", "378.85", "10.25", "113.1", "169.6", "47.14", "274.8", "1156", "1041", "quiescent_fs_na over"
   "89", "lvt", "1.00", "1.00", "0.84", "127.25", "236.55", "60.45", "305.41", "305.35", "303.09", "360.13", "12.67", "131.1", "169.6", "47.14", "274.8", "1124", "1009", "quiescent_fs_na over"
   "90", "lvt", "1.00", "1.00", "1.00", "121.94", "240.56", "61.7", "277.99", "300.35", "306.37", "366.32", "14.61", "142.7", "169.6", "47.14", "274.8", "1098", "983.5", "quiescent_fs_na over"

Chosen: point 112, s2d first 0.52/0.84 pass 0.42/0.42 on 0.84 op 1.00: delay at tt 97.78 ps, skew 6.86 ps at tt and 10.12 ps at ss (51 of 180 points eligible, 180 in the grid)

.. csv-table:: Every point of the s2d sweep
   :header: "Point", "First stage (um)", "Pass gate (um)", "Output n (um)", "Output p (um)", "Skew tt (ps)", "Delay tt (ps)", "Skew ss (ps)", "Delay ss (ps)", "Verdict"

   "1", "0.42/0.42", "0.42/0.42", "0.84", "0.74", "26.94", "126.57", "37.81", "181.69", "skew_ss_ps over"
   "2", "0.42/0.42", "0.42/0.42", "0.84", "0.84", "31.27", "129.03", "48.88", "185.29", "skew_tt_ps over, skew_ss_ps over"
   "3", "0.42/0.42", "0.42/0.42", "0.84", "0.96", "38.42", "132.04", "59.44", "189.65", "skew_tt_ps over, skew_ss_ps over"
   "4", "0.42/0.42", "0.42/0.42", "0.84", "1.00", "42.06", "133.28", "64.18", "191.54", "skew_tt_ps over, skew_ss_ps over"
   "5", "0.42/0.42", "0.42/0.42", "1.10", "0.74", "36.99", "124.11", "38.90", "178.21", "skew_tt_ps over, skew_ss_ps over"
   "6", "0.42/0.42", "0.42/0.42", "1.10", "0.84", "30.19", "126.41", "37.47", "181.59", "skew_tt_ps over, skew_ss_ps over"
   "7", "0.42/0.42", "0.42/0.42", "1.10", "0.96", "30.78", "129.25", "48.28", "185.72", "skew_tt_ps over, skew_ss_ps over"
   "8", "0.42/0.42", "0.42/0.42", "1.10", "1.00", "34.52", "130.43", "53.13", "187.52", "skew_tt_ps over, skew_ss_ps over"
   "9", "0.42/0.42", "0.42/0.42", "1.15", "0.74", "38.57", "123.87", "41.36", "177.66", "skew_tt_ps over, skew_ss_ps over"
   "10", "0.42/0.42", "0.42/0.42", "1.15", "0.84", "31.76", "126.15", "35.45", "181.01", "skew_tt_ps over, skew_ss_ps over"
   "11", "0.42/0.42", "0.42/0.42", "1.15", "0.96", "29.59", "128.96", "46.30", "185.09", "skew_ss_ps over"
   "12", "0.42/0.42", "0.42/0.42", "1.15", "1.00", "33.34", "130.13", "51.17", "186.87", "skew_tt_ps over, skew_ss_ps over"
   "13", "0.42/0.42", "0.52/0.52", "0.84", "0.74", "33.84", "126.47", "48.05", "181.52", "skew_tt_ps over, skew_ss_ps over"
   "14", "0.42/0.42", "0.52/0.52", "0.84", "0.84", "35.57", "128.93", "59.23", "185.12", "skew_tt_ps over, skew_ss_ps over"
   "15", "0.42/0.42", "0.52/0.52", "0.84", "0.96", "42.82", "131.93", "69.96", "189.47", "skew_tt_ps over, skew_ss_ps over"
   "16", "0.42/0.42", "0.52/0.52", "0.84", "1.00", "46.50", "133.17", "74.81", "191.37", "skew_tt_ps over, skew_ss_ps over"
   "17", "0.42/0.42", "0.52/0.52", "1.10", "0.74", "43.83", "124.01", "55.04", "178.05", "skew_tt_ps over, skew_ss_ps over"
   "18", "0.42/0.42", "0.52/0.52", "1.10", "0.84", "37.27", "126.31", "48.87", "181.43", "skew_tt_ps over, skew_ss_ps over"
   "19", "0.42/0.42", "0.52/0.52", "1.10", "0.96", "35.68", "129.14", "59.84", "185.56", "skew_tt_ps over, skew_ss_ps over"
   "20", "0.42/0.42", "0.52/0.52", "1.10", "1.00", "39.47", "130.33", "64.80", "187.36", "skew_tt_ps over, skew_ss_ps over"
   "21", "0.42/0.42", "0.52/0.52", "1.15", "0.74", "45.41", "123.77", "57.49", "177.51", "skew_tt_ps over, skew_ss_ps over"
   "22", "0.42/0.42", "0.52/0.52", "1.15", "0.84", "38.83", "126.05", "47.42", "180.84", "skew_tt_ps over, skew_ss_ps over"
   "23", "0.42/0.42", "0.52/0.52", "1.15", "0.96", "34.59", "128.85", "58.06", "184.93", "skew_tt_ps over, skew_ss_ps over"
   "24", "0.42/0.42", "0.52/0.52", "1.15", "1.00", "38.39", "130.03", "63.04", "186.72", "skew_tt_ps over, skew_ss_ps over"
   "25", "0.42/0.42", "0.64/0.64", "0.84", "0.74", "39.78", "126.35", "54.87", "181.38", "skew_tt_ps over, skew_ss_ps over"
   "26", "0.42/0.42", "0.64/0.64", "0.84", "0.84", "39.70", "128.85", "66.24", "185.01", "skew_tt_ps over, skew_ss_ps over"
   "27", "0.42/0.42", "0.64/0.64", "0.84", "0.96", "47.03", "131.85", "77.12", "189.36", "skew_tt_ps over, skew_ss_ps over"
   "28", "0.42/0.42", "0.64/0.64", "0.84", "1.00", "50.77", "133.10", "82.06", "191.27", "skew_tt_ps over, skew_ss_ps over"
   "29", "0.42/0.42", "0.64/0.64", "1.10", "0.74", "49.78", "123.89", "66.02", "177.92", "skew_tt_ps over, skew_ss_ps over"
   "30", "0.42/0.42", "0.64/0.64", "1.10", "0.84", "43.39", "126.23", "56.61", "181.33", "skew_tt_ps over, skew_ss_ps over"
   "31", "0.42/0.42", "0.64/0.64", "1.10", "0.96", "40.35", "129.07", "67.70", "185.46", "skew_tt_ps over, skew_ss_ps over"
   "32", "0.42/0.42", "0.64/0.64", "1.10", "1.00", "44.19", "130.26", "72.75", "187.28", "skew_tt_ps over, skew_ss_ps over"
   "33", "0.42/0.42", "0.64/0.64", "1.15", "0.74", "51.37", "123.65", "68.48", "177.37", "skew_tt_ps over, skew_ss_ps over"
   "34", "0.42/0.42", "0.64/0.64", "1.15", "0.84", "44.95", "125.97", "58.71", "180.74", "skew_tt_ps over, skew_ss_ps over"
   "35", "0.42/0.42", "0.64/0.64", "1.15", "0.96", "39.34", "128.78", "66.06", "184.83", "skew_tt_ps over, skew_ss_ps over"
   "36", "0.42/0.42", "0.64/0.64", "1.15", "1.00", "43.19", "129.96", "71.13", "186.63", "skew_tt_ps over, skew_ss_ps over"
   "37", "0.42/0.64", "0.42/0.42", "0.84", "0.74", "28.43", "115.01", "27.34", "163.63", "eligible"
   "38", "0.42/0.64", "0.42/0.42", "0.84", "0.84", "21.60", "109.78", "16.75", "155.79", "eligible"
   "39", "0.42/0.64", "0.42/0.42", "0.84", "0.96", "15.29", "105.40", "11.63", "149.29", "eligible"
   "40", "0.42/0.64", "0.42/0.42", "0.84", "1.00", "12.11", "103.60", "15.90", "146.36", "eligible"
   "41", "0.42/0.64", "0.42/0.42", "1.10", "0.74", "38.47", "120.52", "41.63", "172.27", "skew_tt_ps over, skew_ss_ps over"
   "42", "0.42/0.64", "0.42/0.42", "1.10", "0.84", "31.68", "115.17", "30.97", "164.14", "skew_tt_ps over, skew_ss_ps over"
   "43", "0.42/0.64", "0.42/0.42", "1.10", "0.96", "25.39", "110.66", "20.97", "157.22", "eligible"
   "44", "0.42/0.64", "0.42/0.42", "1.10", "1.00", "22.16", "108.04", "16.70", "154.09", "eligible"
   "45", "0.42/0.64", "0.42/0.42", "1.15", "0.74", "40.06", "121.49", "44.08", "173.77", "skew_tt_ps over, skew_ss_ps over"
   "46", "0.42/0.64", "0.42/0.42", "1.15", "0.84", "33.24", "116.10", "33.43", "165.62", "skew_tt_ps over, skew_ss_ps over"
   "47", "0.42/0.64", "0.42/0.42", "1.15", "0.96", "26.97", "111.58", "23.43", "158.66", "eligible"
   "48", "0.42/0.64", "0.42/0.42", "1.15", "1.00", "23.75", "108.96", "19.16", "155.50", "eligible"
   "49", "0.42/0.64", "0.52/0.52", "0.84", "0.74", "35.32", "114.99", "43.50", "163.84", "skew_tt_ps over, skew_ss_ps over"
   "50", "0.42/0.64", "0.52/0.52", "0.84", "0.84", "28.81", "109.85", "33.55", "156.15", "skew_ss_ps over"
   "51", "0.42/0.64", "0.52/0.52", "0.84", "0.96", "22.87", "105.55", "24.38", "149.69", "eligible"
   "52", "0.42/0.64", "0.52/0.52", "0.84", "1.00", "19.81", "103.54", "26.96", "146.76", "eligible"
   "53", "0.42/0.64", "0.52/0.52", "1.10", "0.74", "45.33", "120.40", "57.76", "172.13", "skew_tt_ps over, skew_ss_ps over"
   "54", "0.42/0.64", "0.52/0.52", "1.10", "0.84", "38.76", "115.07", "47.72", "164.16", "skew_tt_ps over, skew_ss_ps over"
   "55", "0.42/0.64", "0.52/0.52", "1.10", "0.96", "32.80", "110.62", "38.50", "157.46", "skew_tt_ps over, skew_ss_ps over"
   "56", "0.42/0.64", "0.52/0.52", "1.10", "1.00", "29.72", "108.05", "34.53", "154.41", "skew_ss_ps over"
   "57", "0.42/0.64", "0.52/0.52", "1.15", "0.74", "46.92", "121.36", "60.21", "173.60", "skew_tt_ps over, skew_ss_ps over"
   "58", "0.42/0.64", "0.52/0.52", "1.15", "0.84", "40.32", "115.98", "50.14", "165.57", "skew_tt_ps over, skew_ss_ps over"
   "59", "0.42/0.64", "0.52/0.52", "1.15", "0.96", "34.35", "111.50", "40.91", "158.82", "skew_tt_ps over, skew_ss_ps over"
   "60", "0.42/0.64", "0.52/0.52", "1.15", "1.00", "31.27", "108.93", "36.94", "155.76", "skew_tt_ps over, skew_ss_ps over"
   "61", "0.42/0.64", "0.64/0.64", "0.84", "0.74", "41.23", "114.96", "54.32", "163.82", "skew_tt_ps over, skew_ss_ps over"
   "62", "0.42/0.64", "0.64/0.64", "0.84", "0.84", "34.97", "109.85", "44.81", "156.22", "skew_tt_ps over, skew_ss_ps over"
   "63", "0.42/0.64", "0.64/0.64", "0.84", "0.96", "29.30", "105.60", "36.15", "149.85", "skew_ss_ps over"
   "64", "0.42/0.64", "0.64/0.64", "0.84", "1.00", "26.36", "103.48", "34.47", "146.96", "skew_ss_ps over"
   "65", "0.42/0.64", "0.64/0.64", "1.10", "0.74", "51.26", "120.32", "68.72", "172.03", "skew_tt_ps over, skew_ss_ps over"
   "66", "0.42/0.64", "0.64/0.64", "1.10", "0.84", "44.89", "115.00", "59.03", "164.06", "skew_tt_ps over, skew_ss_ps over"
   "67", "0.42/0.64", "0.64/0.64", "1.10", "0.96", "39.14", "110.53", "50.22", "157.38", "skew_tt_ps over, skew_ss_ps over"
   "68", "0.42/0.64", "0.64/0.64", "1.10", "1.00", "36.15", "107.98", "46.43", "154.37", "skew_tt_ps over, skew_ss_ps over"
   "69", "0.42/0.64", "0.64/0.64", "1.15", "0.74", "52.85", "121.28", "71.18", "173.50", "skew_tt_ps over, skew_ss_ps over"
   "70", "0.42/0.64", "0.64/0.64", "1.15", "0.84", "46.45", "115.91", "61.45", "165.46", "skew_tt_ps over, skew_ss_ps over"
   "71", "0.42/0.64", "0.64/0.64", "1.15", "0.96", "40.69", "111.41", "52.61", "158.71", "skew_tt_ps over, skew_ss_ps over"
   "72", "0.42/0.64", "0.64/0.64", "1.15", "1.00", "37.69", "108.84", "48.82", "155.68", "skew_tt_ps over, skew_ss_ps over"
   "73", "0.42/0.84", "0.42/0.42", "0.84", "0.74", "29.98", "116.56", "30.18", "166.46", "skew_ss_ps over"
   "74", "0.42/0.84", "0.42/0.42", "0.84", "0.84", "23.19", "111.35", "19.63", "158.63", "eligible"
   "75", "0.42/0.84", "0.42/0.42", "0.84", "0.96", "16.90", "106.99", "9.80", "152.13", "eligible"
   "76", "0.42/0.84", "0.42/0.42", "0.84", "1.00", "13.72", "104.48", "5.63", "149.20", "eligible"
   "77", "0.42/0.84", "0.42/0.42", "1.10", "0.74", "40.02", "122.06", "44.43", "175.06", "skew_tt_ps over, skew_ss_ps over"
   "78", "0.42/0.84", "0.42/0.42", "1.10", "0.84", "33.25", "116.72", "33.84", "166.98", "skew_tt_ps over, skew_ss_ps over"
   "79", "0.42/0.84", "0.42/0.42", "1.10", "0.96", "26.99", "112.23", "23.87", "160.08", "eligible"
   "80", "0.42/0.84", "0.42/0.42", "1.10", "1.00", "23.78", "109.63", "19.61", "156.96", "eligible"
   "81", "0.42/0.84", "0.42/0.42", "1.15", "0.74", "41.61", "123.03", "46.88", "176.56", "skew_tt_ps over, skew_ss_ps over"
   "82", "0.42/0.84", "0.42/0.42", "1.15", "0.84", "34.82", "117.65", "36.29", "168.45", "skew_tt_ps over, skew_ss_ps over"
   "83", "0.42/0.84", "0.42/0.42", "1.15", "0.96", "28.57", "113.15", "26.34", "161.52", "eligible"
   "84", "0.42/0.84", "0.42/0.42", "1.15", "1.00", "25.37", "110.54", "22.07", "158.37", "eligible"
   "85", "0.42/0.84", "0.52/0.52", "0.84", "0.74", "36.87", "116.53", "46.30", "166.60", "skew_tt_ps over, skew_ss_ps over"
   "86", "0.42/0.84", "0.52/0.52", "0.84", "0.84", "30.39", "111.39", "36.40", "158.94", "skew_tt_ps over, skew_ss_ps over"
   "87", "0.42/0.84", "0.52/0.52", "0.84", "0.96", "24.47", "107.12", "27.24", "152.51", "eligible"
   "88", "0.42/0.84", "0.52/0.52", "0.84", "1.00", "21.41", "104.63", "23.30", "149.58", "eligible"
   "89", "0.42/0.84", "0.52/0.52", "1.10", "0.74", "46.89", "121.93", "60.57", "174.90", "skew_tt_ps over, skew_ss_ps over"
   "90", "0.42/0.84", "0.52/0.52", "1.10", "0.84", "40.34", "116.61", "50.55", "166.93", "skew_tt_ps over, skew_ss_ps over"
   "91", "0.42/0.84", "0.52/0.52", "1.10", "0.96", "34.39", "112.16", "41.35", "160.24", "skew_tt_ps over, skew_ss_ps over"
   "92", "0.42/0.84", "0.52/0.52", "1.10", "1.00", "31.32", "109.61", "37.39", "157.21", "skew_tt_ps over, skew_ss_ps over"
   "93", "0.42/0.84", "0.52/0.52", "1.15", "0.74", "48.48", "122.90", "63.03", "176.37", "skew_tt_ps over, skew_ss_ps over"
   "94", "0.42/0.84", "0.52/0.52", "1.15", "0.84", "41.90", "117.53", "52.97", "168.34", "skew_tt_ps over, skew_ss_ps over"
   "95", "0.42/0.84", "0.52/0.52", "1.15", "0.96", "35.95", "113.05", "43.76", "161.60", "skew_tt_ps over, skew_ss_ps over"
   "96", "0.42/0.84", "0.52/0.52", "1.15", "1.00", "32.87", "110.48", "39.80", "158.55", "skew_tt_ps over, skew_ss_ps over"
   "97", "0.42/0.84", "0.64/0.64", "0.84", "0.74", "42.79", "116.48", "57.11", "166.57", "skew_tt_ps over, skew_ss_ps over"
   "98", "0.42/0.84", "0.64/0.64", "0.84", "0.84", "36.52", "111.37", "47.61", "158.96", "skew_tt_ps over, skew_ss_ps over"
   "99", "0.42/0.84", "0.64/0.64", "0.84", "0.96", "30.88", "107.14", "38.98", "152.62", "skew_tt_ps over, skew_ss_ps over"
   "100", "0.42/0.84", "0.64/0.64", "0.84", "1.00", "27.95", "104.69", "35.24", "149.74", "skew_ss_ps over"
   "101", "0.42/0.84", "0.64/0.64", "1.10", "0.74", "52.82", "121.86", "71.53", "174.79", "skew_tt_ps over, skew_ss_ps over"
   "102", "0.42/0.84", "0.64/0.64", "1.10", "0.84", "46.45", "116.52", "61.83", "166.81", "skew_tt_ps over, skew_ss_ps over"
   "103", "0.42/0.84", "0.64/0.64", "1.10", "0.96", "40.73", "112.07", "53.05", "160.13", "skew_tt_ps over, skew_ss_ps over"
   "104", "0.42/0.84", "0.64/0.64", "1.10", "1.00", "37.75", "109.53", "49.27", "157.13", "skew_tt_ps over, skew_ss_ps over"
   "105", "0.42/0.84", "0.64/0.64", "1.15", "0.74", "54.42", "122.82", "74.00", "176.26", "skew_tt_ps over, skew_ss_ps over"
   "106", "0.42/0.84", "0.64/0.64", "1.15", "0.84", "48.02", "117.44", "64.25", "168.21", "skew_tt_ps over, skew_ss_ps over"
   "107", "0.42/0.84", "0.64/0.64", "1.15", "0.96", "42.28", "112.95", "55.45", "161.47", "skew_tt_ps over, skew_ss_ps over"
   "108", "0.42/0.84", "0.64/0.64", "1.15", "1.00", "39.29", "110.39", "51.66", "158.45", "skew_tt_ps over, skew_ss_ps over"
   "109", "0.52/0.84", "0.42/0.42", "0.84", "0.74", "23.60", "110.35", "26.06", "151.72", "eligible"
   "110", "0.52/0.84", "0.42/0.42", "0.84", "0.84", "16.60", "104.92", "16.03", "143.61", "eligible"
   "111", "0.52/0.84", "0.42/0.42", "0.84", "0.96", "10.13", "100.38", "6.95", "142.61", "eligible"
   "112", "0.52/0.84", "0.42/0.42", "0.84", "1.00", "6.86", "97.78", "10.12", "143.85", "chosen"
   "113", "0.52/0.84", "0.42/0.42", "1.10", "0.74", "33.27", "115.50", "39.37", "159.57", "skew_tt_ps over, skew_ss_ps over"
   "114", "0.52/0.84", "0.42/0.42", "1.10", "0.84", "26.30", "109.96", "29.32", "150.95", "eligible"
   "115", "0.52/0.84", "0.42/0.42", "1.10", "0.96", "19.78", "105.21", "20.08", "143.67", "eligible"
   "116", "0.52/0.84", "0.42/0.42", "1.10", "1.00", "16.42", "102.45", "15.88", "140.36", "eligible"
   "117", "0.52/0.84", "0.42/0.42", "1.15", "0.74", "34.76", "116.38", "41.54", "160.94", "skew_tt_ps over, skew_ss_ps over"
   "118", "0.52/0.84", "0.42/0.42", "1.15", "0.84", "27.80", "110.82", "31.48", "152.26", "skew_ss_ps over"
   "119", "0.52/0.84", "0.42/0.42", "1.15", "0.96", "21.29", "106.06", "22.25", "144.91", "eligible"
   "120", "0.52/0.84", "0.42/0.42", "1.15", "1.00", "17.93", "103.29", "18.04", "141.57", "eligible"
   "121", "0.52/0.84", "0.52/0.52", "0.84", "0.74", "30.55", "110.40", "31.49", "152.19", "skew_tt_ps over, skew_ss_ps over"
   "122", "0.52/0.84", "0.52/0.52", "0.84", "0.84", "23.88", "105.08", "21.14", "144.09", "eligible"
   "123", "0.52/0.84", "0.52/0.52", "0.84", "0.96", "17.73", "100.57", "11.59", "137.25", "eligible"
   "124", "0.52/0.84", "0.52/0.52", "0.84", "1.00", "14.55", "97.96", "8.36", "134.13", "eligible"
   "125", "0.52/0.84", "0.52/0.52", "1.10", "0.74", "40.11", "115.39", "44.92", "159.69", "skew_tt_ps over, skew_ss_ps over"
   "126", "0.52/0.84", "0.52/0.52", "1.10", "0.84", "33.41", "109.91", "34.53", "151.34", "skew_tt_ps over, skew_ss_ps over"
   "127", "0.52/0.84", "0.52/0.52", "1.10", "0.96", "27.28", "105.28", "24.85", "144.16", "eligible"
   "128", "0.52/0.84", "0.52/0.52", "1.10", "1.00", "24.09", "102.59", "20.61", "140.84", "eligible"
   "129", "0.52/0.84", "0.52/0.52", "1.15", "0.74", "41.60", "116.26", "47.18", "160.98", "skew_tt_ps over, skew_ss_ps over"
   "130", "0.52/0.84", "0.52/0.52", "1.15", "0.84", "34.89", "110.74", "36.78", "152.59", "skew_tt_ps over, skew_ss_ps over"
   "131", "0.52/0.84", "0.52/0.52", "1.15", "0.96", "28.75", "106.09", "27.12", "145.39", "eligible"
   "132", "0.52/0.84", "0.52/0.52", "1.15", "1.00", "25.56", "103.39", "22.87", "142.05", "eligible"
   "133", "0.52/0.84", "0.64/0.64", "0.84", "0.74", "36.48", "110.39", "42.42", "152.31", "skew_tt_ps over, skew_ss_ps over"
   "134", "0.52/0.84", "0.64/0.64", "0.84", "0.84", "30.06", "105.12", "32.55", "144.33", "skew_tt_ps over, skew_ss_ps over"
   "135", "0.52/0.84", "0.64/0.64", "0.84", "0.96", "24.24", "100.70", "23.49", "137.56", "eligible"
   "136", "0.52/0.84", "0.64/0.64", "0.84", "1.00", "21.17", "98.12", "19.50", "134.44", "eligible"
   "137", "0.52/0.84", "0.64/0.64", "1.10", "0.74", "46.04", "115.31", "55.86", "159.60", "skew_tt_ps over, skew_ss_ps over"
   "138", "0.52/0.84", "0.64/0.64", "1.10", "0.84", "39.52", "109.83", "45.87", "151.33", "skew_tt_ps over, skew_ss_ps over"
   "139", "0.52/0.84", "0.64/0.64", "1.10", "0.96", "33.65", "105.23", "36.75", "144.30", "skew_tt_ps over, skew_ss_ps over"
   "140", "0.52/0.84", "0.64/0.64", "1.10", "1.00", "30.56", "102.58", "32.74", "141.06", "skew_tt_ps over, skew_ss_ps over"
   "141", "0.52/0.84", "0.64/0.64", "1.15", "0.74", "47.53", "116.18", "58.13", "160.87", "skew_tt_ps over, skew_ss_ps over"
   "142", "0.52/0.84", "0.64/0.64", "1.15", "0.84", "41.00", "110.66", "48.10", "152.54", "skew_tt_ps over, skew_ss_ps over"
   "143", "0.52/0.84", "0.64/0.64", "1.15", "0.96", "35.10", "106.01", "38.97", "145.47", "skew_tt_ps over, skew_ss_ps over"
   "144", "0.52/0.84", "0.64/0.64", "1.15", "1.00", "32.01", "103.35", "34.95", "142.21", "skew_tt_ps over, skew_ss_ps over"
   "145", "0.52/1.00", "0.42/0.42", "0.84", "0.74", "24.37", "111.15", "36.73", "153.15", "skew_ss_ps over"
   "146", "0.52/1.00", "0.42/0.42", "0.84", "0.84", "17.38", "105.73", "27.11", "145.03", "eligible"
   "147", "0.52/1.00", "0.42/0.42", "0.84", "0.96", "10.96", "101.18", "18.28", "142.63", "eligible"
   "148", "0.52/1.00", "0.42/0.42", "0.84", "1.00", "7.86", "98.59", "14.42", "143.86", "eligible"
   "149", "0.52/1.00", "0.42/0.42", "1.10", "0.74", "34.03", "116.29", "50.05", "160.99", "skew_tt_ps over, skew_ss_ps over"
   "150", "0.52/1.00", "0.42/0.42", "1.10", "0.84", "27.07", "110.76", "40.31", "152.38", "skew_ss_ps over"
   "151", "0.52/1.00", "0.42/0.42", "1.10", "0.96", "20.58", "106.01", "31.43", "145.10", "skew_ss_ps over"
   "152", "0.52/1.00", "0.42/0.42", "1.10", "1.00", "17.25", "103.28", "27.50", "141.80", "eligible"
   "153", "0.52/1.00", "0.42/0.42", "1.15", "0.74", "35.52", "117.17", "52.22", "162.35", "skew_tt_ps over, skew_ss_ps over"
   "154", "0.52/1.00", "0.42/0.42", "1.15", "0.84", "28.56", "111.62", "42.44", "153.70", "skew_ss_ps over"
   "155", "0.52/1.00", "0.42/0.42", "1.15", "0.96", "22.09", "106.86", "33.55", "146.35", "skew_ss_ps over"
   "156", "0.52/1.00", "0.42/0.42", "1.15", "1.00", "18.75", "104.11", "29.62", "143.01", "eligible"
   "157", "0.52/1.00", "0.52/0.52", "0.84", "0.74", "31.32", "111.19", "32.86", "153.59", "skew_tt_ps over, skew_ss_ps over"
   "158", "0.52/1.00", "0.52/0.52", "0.84", "0.84", "24.66", "105.87", "22.54", "145.51", "eligible"
   "159", "0.52/1.00", "0.52/0.52", "0.84", "0.96", "18.52", "101.37", "13.00", "138.67", "eligible"
   "160", "0.52/1.00", "0.52/0.52", "0.84", "1.00", "15.37", "98.77", "8.87", "135.55", "eligible"
   "161", "0.52/1.00", "0.52/0.52", "1.10", "0.74", "40.88", "116.17", "46.27", "161.07", "skew_tt_ps over, skew_ss_ps over"
   "162", "0.52/1.00", "0.52/0.52", "1.10", "0.84", "34.19", "110.70", "35.91", "152.74", "skew_tt_ps over, skew_ss_ps over"
   "163", "0.52/1.00", "0.52/0.52", "1.10", "0.96", "28.06", "106.06", "26.26", "145.58", "eligible"
   "164", "0.52/1.00", "0.52/0.52", "1.10", "1.00", "24.90", "103.40", "22.05", "142.27", "eligible"
   "165", "0.52/1.00", "0.52/0.52", "1.15", "0.74", "42.38", "117.05", "48.53", "162.36", "skew_tt_ps over, skew_ss_ps over"
   "166", "0.52/1.00", "0.52/0.52", "1.15", "0.84", "35.66", "111.53", "38.15", "153.99", "skew_tt_ps over, skew_ss_ps over"
   "167", "0.52/1.00", "0.52/0.52", "1.15", "0.96", "29.54", "106.87", "28.52", "146.80", "eligible"
   "168", "0.52/1.00", "0.52/0.52", "1.15", "1.00", "26.37", "104.19", "24.31", "143.48", "eligible"
   "169", "0.52/1.00", "0.64/0.64", "0.84", "0.74", "37.25", "111.17", "43.79", "153.69", "skew_tt_ps over, skew_ss_ps over"
   "170", "0.52/1.00", "0.64/0.64", "0.84", "0.84", "30.83", "105.90", "33.93", "145.73", "skew_tt_ps over, skew_ss_ps over"
   "171", "0.52/1.00", "0.64/0.64", "0.84", "0.96", "25.04", "101.49", "24.91", "138.97", "eligible"
   "172", "0.52/1.00", "0.64/0.64", "0.84", "1.00", "21.99", "98.92", "20.93", "135.85", "eligible"
   "173", "0.52/1.00", "0.64/0.64", "1.10", "0.74", "46.81", "116.09", "57.23", "160.98", "skew_tt_ps over, skew_ss_ps over"
   "174", "0.52/1.00", "0.64/0.64", "1.10", "0.84", "40.30", "110.62", "47.25", "152.71", "skew_tt_ps over, skew_ss_ps over"
   "175", "0.52/1.00", "0.64/0.64", "1.10", "0.96", "34.44", "106.01", "38.16", "145.69", "skew_tt_ps over, skew_ss_ps over"
   "176", "0.52/1.00", "0.64/0.64", "1.10", "1.00", "31.37", "103.37", "34.15", "142.46", "skew_tt_ps over, skew_ss_ps over"
   "177", "0.52/1.00", "0.64/0.64", "1.15", "0.74", "48.32", "116.97", "59.50", "162.25", "skew_tt_ps over, skew_ss_ps over"
   "178", "0.52/1.00", "0.64/0.64", "1.15", "0.84", "41.78", "111.44", "49.48", "153.92", "skew_tt_ps over, skew_ss_ps over"
   "179", "0.52/1.00", "0.64/0.64", "1.15", "0.96", "35.90", "106.81", "40.38", "146.85", "skew_tt_ps over, skew_ss_ps over"
   "180", "0.52/1.00", "0.64/0.64", "1.15", "1.00", "32.82", "104.14", "36.37", "143.61", "skew_tt_ps over, skew_ss_ps over"
