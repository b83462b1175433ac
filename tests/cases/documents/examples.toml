# The examples of the two reference documents, read from their text copies, after the
# closed-form centred stripline in one dielectric and on an interface. `esker-pi documents`
# solves each example that names a case and writes doc/results/documents.md.
#
# An example names a case file beside this one only where the text copy gives its geometry
# in full; otherwise `not_solved` says what the text gives and what it leaves to a figure.
# A value is the number as the text copy prints it, written as text so its digits stay, in
# the unit it prints; `printed` keeps the copy's own spelling where it differs, as where a
# decimal comma or a colon stands for the point. `method` names the document's
# method and the table row the value is read from.

[[example]]
name = "Zero-thickness centred stripline"
case = "centred_stripline.toml"
closed_form = "centred stripline"
entry = "ground strip"

[[example]]
name = "Zero-thickness centred stripline on an interface"
case = "centred_stripline_interface.toml"
closed_form = "centred stripline"
entry = "ground strip"

# "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits", Section 6.2

[[example]]
name = "Thesis Example 1: one line over an inside region"
document = "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits"
section = "6.2.1"
figure = "Figure 6.1"
not_solved = "the text says the conductor is square and the inside region rectangular, between the conductor and the ground plane, and the parallel-plate estimate that follows Table 6.3 splits the distance from conductor to ground plane into four parts of 0.5 um, two of them in the inside region, so the conductor lies 2 um above the ground plane. The conductor's size, the inside region's width and height above the ground plane are drawn only in Figure 6.1, which the text copy lacks."
summary = "the text gives the conductor's height; its size and the inside region are only in Figure 6.1"
note = "Table 6.2 gives the BEM's own convergence for this geometry, from 26.028 pF/m with one element per edge to 26.206 pF/m with 80, so the one-element BEM value that the HEM is held to lies 0.68 % below the converged one. The delta column of Table 6.1 is not relative to the printed 26.028: 26.167 / 1.00567 and 26.030 / 1.00043 both give 26.019. The text copy prints the FEM value of Table 6.1 with a decimal comma."

[[example.value]]
quantity = "C_g"
condition = "k_2 = k_1 = 1"
method = "BEM (Space), Table 6.1, n_c = 1"
value = "26.028"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = k_1 = 1"
method = "BEM (Space), Table 6.2, n_e = 80"
value = "26.206"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = k_1 = 1"
method = "HEM, Table 6.1, N_n = 32, n_c = 1, n_x = 12, n_y = 4"
value = "26.030"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = k_1 = 1"
method = "FEM (VLSIcap), Table 6.1"
value = "25.911"
printed = "25,911"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 4"
method = "FEM (VLSIcap), Table 6.3"
value = "29.339"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 4"
method = "HEM, Table 6.3, n_c = 1, n_x = 12, n_y = 4"
value = "31.373"
unit = "pF/m"

[[example]]
name = "Thesis Example 2: one line over a wider inside region"
document = "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits"
section = "6.2.2"
figure = "Figure 6.4"
not_solved = "the text says only that the configuration is that of Example 1 with a wider inside region. No dimension is in the text; the geometry is drawn only in Figure 6.4, which the text copy lacks."
note = "The HEM rows of Table 6.4 print three discretisation numbers under four headings (N_n, n_c, n_x, n_y); the method column below gives them as printed. Since N_n = 2 (n_x + n_y) in Table 6.1, the k_2 = 1 rows read as N_n, n_x, n_y (64 = 2 (28 + 4)) and the k_2 = 4 rows as n_c, n_x, n_y."

[[example.value]]
quantity = "C_g"
condition = "k_2 = 1"
method = "BEM, Table 6.4"
value = "26.028"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 1"
method = "FEM, Table 6.4"
value = "25.911"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 1"
method = "HEM, Table 6.4, row printed 64, 28, 4"
value = "26.048"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 4"
method = "FEM, Table 6.4"
value = "31.120"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 4"
method = "HEM, Table 6.4, row printed 1, 28, 4"
value = "33.005"
unit = "pF/m"

[[example]]
name = "Thesis Example 3: two lines one above the other"
document = "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits"
section = "6.2.3"
figure = "Figure 6.5"
not_solved = "the text says the two lines lie one above the other over the ground plane with an inside region between them. No dimension is in the text; the geometry is drawn only in Figure 6.5, which the text copy lacks."
note = "The HEM rows of Table 6.5 are run together in the text copy (the cells of several rows share one row, and C_2g and C_12 cannot be told apart), so they are not read here. The FEM row at k_2 = 4 is not confirmed by the text: its C_12 ratio to the k_2 = 1 row is 12.092 / 9.006 = 1.343, where the text gives 1.37 for the FEM (and 1.35 for the HEM), and its 45.038 and 16.928 also stand among the run-together HEM cells."

[[example.value]]
quantity = "C_1g"
condition = "k_2 = 1"
method = "BEM, Table 6.5, n_c = n_x = n_y = 1"
value = "43.156"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_2 = 1"
method = "BEM, Table 6.5, n_c = n_x = n_y = 1"
value = "14.833"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 1"
method = "BEM, Table 6.5, n_c = n_x = n_y = 1"
value = "8.762"
unit = "pF/m"

[[example.value]]
quantity = "C_1g"
condition = "k_2 = 1"
method = "FEM, Table 6.5"
value = "44.049"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_2 = 1"
method = "FEM, Table 6.5"
value = "14.283"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 1"
method = "FEM, Table 6.5"
value = "9.006"
unit = "pF/m"

[[example.value]]
quantity = "C_1g"
condition = "k_2 = 4"
method = "FEM, Table 6.5"
value = "45.038"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_2 = 4"
method = "FEM, Table 6.5"
value = "16.928"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 4"
method = "FEM, Table 6.5"
value = "12.092"
unit = "pF/m"

[[example]]
name = "Thesis Example 4: two lines side by side"
document = "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits"
section = "6.2.4"
figure = "Figure 6.6"
not_solved = "the text says the two lines lie side by side over the ground plane, symmetric, with an inside region between them. No dimension is in the text; the geometry is drawn only in Figure 6.6, which the text copy lacks."
note = "In the text copy's Table 6.6 the BEM and FEM rows print C_12 under the heading delta_g, the FEM row at k_2 = 1 is printed with k_2 = 4, and the HEM rows at k_2 = 4 after the first are printed with k_2 = 1. The values are read here by the text's own figures: a change of about 8.5 % in C_g and 33.5 % in C_12 between k_2 = 1 and 4 (25.142 / 23.151 = 1.086, 11.427 / 8.557 = 1.335), and C_12 ratios of 1.335 for the FEM and 1.334 for the HEM (10.887 / 8.159 = 1.334). The HEM's delta_g of 0.038 % at n_x = 15 also matches 23.475 against the BEM's 23.466."

[[example.value]]
quantity = "C_g"
condition = "k_2 = 1"
method = "BEM, Table 6.6, n_c = 1"
value = "23.466"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 1"
method = "BEM, Table 6.6, n_c = 1 (printed under delta_g)"
value = "8.144"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 1"
method = "FEM, Table 6.6 (printed with k_2 = 4)"
value = "23.151"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 1"
method = "FEM, Table 6.6 (printed under delta_g, with k_2 = 4)"
value = "8.557"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 1"
method = "HEM, Table 6.6, n_c = 1, n_x = 15"
value = "23.475"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 1"
method = "HEM, Table 6.6, n_c = 1, n_x = 15"
value = "8.159"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 4"
method = "FEM, Table 6.6"
value = "25.142"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 4"
method = "FEM, Table 6.6 (printed under delta_g)"
value = "11.427"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_2 = 4"
method = "HEM, Table 6.6, n_c = 1, n_x = 15 (printed with k_2 = 1)"
value = "25.447"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_2 = 4"
method = "HEM, Table 6.6, n_c = 1, n_x = 15 (printed with k_2 = 1, under delta_g)"
value = "10.887"
unit = "pF/m"

[[example]]
name = "Thesis Example 5: one line over two layers with an inside region"
document = "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits"
section = "6.2.5"
figure = "Figure 6.7"
not_solved = "the text gives the two layers' permittivities (k_1 = 4 below, k_2 = 1 above), puts the conductor in the top layer and the inside region, of permittivity k_3, in the bottom one. No dimension is in the text; the layer heights, the conductor and the inside region are drawn only in Figure 6.7, which the text copy lacks."
note = "The text's ratios are labelled C_12 and k_2, but the example has one conductor: they are C_g at k_3 = 4 over k_3 = 1, 1.218 for the FEM (36.548 / 29.987) and 1.211 for the HEM (36.215 / 29.899)."

[[example.value]]
quantity = "C_g"
condition = "k_3 = 4"
method = "BEM, Table 6.7, n_c = 1"
value = "36.201"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_3 = 4"
method = "FEM, Table 6.7"
value = "36.548"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_3 = 4"
method = "HEM, Table 6.7, n_c = 1, n_x = 28, n_y = 4"
value = "36.215"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_3 = 1"
method = "FEM, Table 6.7"
value = "29.987"
unit = "pF/m"

[[example.value]]
quantity = "C_g"
condition = "k_3 = 1"
method = "HEM, Table 6.7, n_c = 1, n_x = 28, n_y = 4"
value = "29.899"
unit = "pF/m"

[[example]]
name = "Thesis Example 6: two lines in two layers with an inside region"
document = "Hybrid Models for Parasitic Capacitances in Advanced VLSI Circuits"
section = "6.2.6"
figure = "Figure 6.8"
not_solved = "the text gives the two layers' permittivities (k_1 = 4 below, k_2 = 1 above), puts the two conductors in different layers one above the other, and the inside region between them against the interface. No dimension is in the text; the geometry is drawn only in Figure 6.8, which the text copy lacks."
note = "In the text copy's Table 6.8 the FEM row at k_3 = 4 carries the discretisation 1, 7, 1 of a HEM row whose values are missing, and the delta columns stand two rows above the values they belong to, so the delta columns are not read. The values are read by the text's C_12 ratios between k_3 = 4 and 1: 1.57 for the FEM (17.940 / 11.416 = 1.571) and 1.56 for the HEM (17.470 / 11.231 = 1.556)."

[[example.value]]
quantity = "C_1g"
condition = "k_3 = 1"
method = "BEM, Table 6.8, n_c = 1"
value = "173.161"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_3 = 1"
method = "BEM, Table 6.8, n_c = 1"
value = "16.186"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_3 = 1"
method = "BEM, Table 6.8, n_c = 1"
value = "11.188"
unit = "pF/m"

[[example.value]]
quantity = "C_1g"
condition = "k_3 = 1"
method = "FEM, Table 6.8"
value = "177.260"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_3 = 1"
method = "FEM, Table 6.8"
value = "15.957"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_3 = 1"
method = "FEM, Table 6.8"
value = "11.416"
unit = "pF/m"

[[example.value]]
quantity = "C_1g"
condition = "k_3 = 1"
method = "HEM, Table 6.8, n_c = 1, n_x = 28, n_y = 4"
value = "173.201"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_3 = 1"
method = "HEM, Table 6.8, n_c = 1, n_x = 28, n_y = 4"
value = "16.183"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_3 = 1"
method = "HEM, Table 6.8, n_c = 1, n_x = 28, n_y = 4"
value = "11.231"
unit = "pF/m"

[[example.value]]
quantity = "C_1g"
condition = "k_3 = 4"
method = "FEM, Table 6.8 (printed with 1, 7, 1)"
value = "181.76"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_3 = 4"
method = "FEM, Table 6.8 (printed with 1, 7, 1)"
value = "18.376"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_3 = 4"
method = "FEM, Table 6.8 (printed with 1, 7, 1)"
value = "17.940"
unit = "pF/m"

[[example.value]]
quantity = "C_1g"
condition = "k_3 = 4"
method = "HEM, Table 6.8, n_c = 1, n_x = 28, n_y = 4"
value = "177.871"
unit = "pF/m"

[[example.value]]
quantity = "C_2g"
condition = "k_3 = 4"
method = "HEM, Table 6.8, n_c = 1, n_x = 28, n_y = 4"
value = "18.498"
unit = "pF/m"

[[example.value]]
quantity = "C_12"
condition = "k_3 = 4"
method = "HEM, Table 6.8, n_c = 1, n_x = 28, n_y = 4"
value = "17.470"
unit = "pF/m"

# "2D capacitance extraction with direct boundary methods", Section 5

[[example]]
name = "Borkowski Example 1: three coupled striplines, the left one grounded"
document = "2D capacitance extraction with direct boundary methods"
section = "5.1"
figure = "Fig. 4"
not_solved = "Section 5 says the strips are of zero thickness, that dimensions are in mm and that the top and bottom air layers are as high as the widest strip of their plane, and gives the permittivities and geometry only in the figures. Fig. 4 is not in the text copy."
note = "The reference matrix is Linpar's, printed with the decimal point as a colon and both coupling entries positive. The text copy drops minus signs elsewhere (in its equations 11, 25 and 29), so the coupling entry of this short-circuit matrix is likely -53.7; it is listed as printed. The matrix is 2 by 2 because the left conductor is grounded, so its rows are the middle and right conductors. Section 2 of the paper takes the outer walls of the domain as Neumann boundaries, which a case file can't state. Table 1's computed matrices are run together in the text copy and are not read here."

[[example.value]]
quantity = "C_ex(1,1)"
method = "reference (Linpar), Section 5.1"
value = "107.5"
printed = "107:5"
unit = "pF/m"

[[example.value]]
quantity = "C_ex(1,2)"
method = "reference (Linpar), Section 5.1, sign as printed"
value = "53.7"
printed = "53:7"
unit = "pF/m"

[[example.value]]
quantity = "C_ex(2,2)"
method = "reference (Linpar), Section 5.1"
value = "69.7"
printed = "69:7"
unit = "pF/m"

[[example]]
name = "Borkowski Example 2: conductors over a ground plane"
document = "2D capacitance extraction with direct boundary methods"
section = "5.2"
figure = "Fig. 5"
not_solved = "the text gives the reference values and says the structure has a ground plane at the bottom; the conductors, layers and permittivities are given only in Fig. 5, which the text copy lacks."
note = "The reference values are Linpar's; the text copy prints the decimal point as a colon and the equals sign as a fraction sign."

[[example.value]]
quantity = "C_11"
method = "reference (Linpar), Section 5.2"
value = "228"
unit = "pF/m"

[[example.value]]
quantity = "C_22"
method = "reference (Linpar), Section 5.2"
value = "341.8"
printed = "341:8"
unit = "pF/m"

[[example.value]]
quantity = "C_23"
method = "reference (Linpar), Section 5.2"
value = "13.12"
printed = "13:12"
unit = "pF/m"

[[example.value]]
quantity = "C_15"
method = "reference (Linpar), Section 5.2"
value = "28.82"
printed = "28:82"
unit = "pF/m"

[[example]]
name = "Borkowski Example 3: hierarchical against direct solution"
document = "2D capacitance extraction with direct boundary methods"
section = "5.3"
figure = "Fig. 5"
not_solved = "the example times the solution of Example 2's structure of Fig. 5, which the text copy lacks. Its Table 2 gives each method's RMSE against the reference and its times for 1263, 2700 and 5211 interpolation nodes, and no capacitance of its own."
summary = "no capacitance of its own; its structure is only in Fig. 5"
note = "Table 2's RMSE for dBEM at 1263, 2700 and 5211 nodes are printed as 11.29, 9.44 and 8.22, with no unit. They are errors, not capacitances, and are not compared here."
