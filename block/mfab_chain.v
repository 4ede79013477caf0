// Chain of 64 inverters that exercises taps, end caps and flipped rows.
module mfab_chain (in, out);
  input in;
  output out;

  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, n11, n12, n13, n14, n15, n16,
       n17, n18, n19, n20, n21, n22, n23, n24, n25, n26, n27, n28, n29, n30, n31, n32,
       n33, n34, n35, n36, n37, n38, n39, n40, n41, n42, n43, n44, n45, n46, n47, n48,
       n49, n50, n51, n52, n53, n54, n55, n56, n57, n58, n59, n60, n61, n62, n63;

  mfab_inv_1 inverter0 (.A(in), .Y(n1));
  mfab_inv_1 inverter1 (.A(n1), .Y(n2));
  mfab_inv_1 inverter2 (.A(n2), .Y(n3));
  mfab_inv_1 inverter3 (.A(n3), .Y(n4));
  mfab_inv_1 inverter4 (.A(n4), .Y(n5));
  mfab_inv_1 inverter5 (.A(n5), .Y(n6));
  mfab_inv_1 inverter6 (.A(n6), .Y(n7));
  mfab_inv_1 inverter7 (.A(n7), .Y(n8));
  mfab_inv_1 inverter8 (.A(n8), .Y(n9));
  mfab_inv_1 inverter9 (.A(n9), .Y(n10));
  mfab_inv_1 inverter10 (.A(n10), .Y(n11));
  mfab_inv_1 inverter11 (.A(n11), .Y(n12));
  mfab_inv_1 inverter12 (.A(n12), .Y(n13));
  mfab_inv_1 inverter13 (.A(n13), .Y(n14));
  mfab_inv_1 inverter14 (.A(n14), .Y(n15));
  mfab_inv_1 inverter15 (.A(n15), .Y(n16));
  mfab_inv_1 inverter16 (.A(n16), .Y(n17));
  mfab_inv_1 inverter17 (.A(n17), .Y(n18));
  mfab_inv_1 inverter18 (.A(n18), .Y(n19));
  mfab_inv_1 inverter19 (.A(n19), .Y(n20));
  mfab_inv_1 inverter20 (.A(n20), .Y(n21));
  mfab_inv_1 inverter21 (.A(n21), .Y(n22));
  mfab_inv_1 inverter22 (.A(n22), .Y(n23));
  mfab_inv_1 inverter23 (.A(n23), .Y(n24));
  mfab_inv_1 inverter24 (.A(n24), .Y(n25));
  mfab_inv_1 inverter25 (.A(n25), .Y(n26));
  mfab_inv_1 inverter26 (.A(n26), .Y(n27));
  mfab_inv_1 inverter27 (.A(n27), .Y(n28));
  mfab_inv_1 inverter28 (.A(n28), .Y(n29));
  mfab_inv_1 inverter29 (.A(n29), .Y(n30));
  mfab_inv_1 inverter30 (.A(n30), .Y(n31));
  mfab_inv_1 inverter31 (.A(n31), .Y(n32));
  mfab_inv_1 inverter32 (.A(n32), .Y(n33));
  mfab_inv_1 inverter33 (.A(n33), .Y(n34));
  mfab_inv_1 inverter34 (.A(n34), .Y(n35));
  mfab_inv_1 inverter35 (.A(n35), .Y(n36));
  mfab_inv_1 inverter36 (.A(n36), .Y(n37));
  mfab_inv_1 inverter37 (.A(n37), .Y(n38));
  mfab_inv_1 inverter38 (.A(n38), .Y(n39));
  mfab_inv_1 inverter39 (.A(n39), .Y(n40));
  mfab_inv_1 inverter40 (.A(n40), .Y(n41));
  mfab_inv_1 inverter41 (.A(n41), .Y(n42));
  mfab_inv_1 inverter42 (.A(n42), .Y(n43));
  mfab_inv_1 inverter43 (.A(n43), .Y(n44));
  mfab_inv_1 inverter44 (.A(n44), .Y(n45));
  mfab_inv_1 inverter45 (.A(n45), .Y(n46));
  mfab_inv_1 inverter46 (.A(n46), .Y(n47));
  mfab_inv_1 inverter47 (.A(n47), .Y(n48));
  mfab_inv_1 inverter48 (.A(n48), .Y(n49));
  mfab_inv_1 inverter49 (.A(n49), .Y(n50));
  mfab_inv_1 inverter50 (.A(n50), .Y(n51));
  mfab_inv_1 inverter51 (.A(n51), .Y(n52));
  mfab_inv_1 inverter52 (.A(n52), .Y(n53));
  mfab_inv_1 inverter53 (.A(n53), .Y(n54));
  mfab_inv_1 inverter54 (.A(n54), .Y(n55));
  mfab_inv_1 inverter55 (.A(n55), .Y(n56));
  mfab_inv_1 inverter56 (.A(n56), .Y(n57));
  mfab_inv_1 inverter57 (.A(n57), .Y(n58));
  mfab_inv_1 inverter58 (.A(n58), .Y(n59));
  mfab_inv_1 inverter59 (.A(n59), .Y(n60));
  mfab_inv_1 inverter60 (.A(n60), .Y(n61));
  mfab_inv_1 inverter61 (.A(n61), .Y(n62));
  mfab_inv_1 inverter62 (.A(n62), .Y(n63));
  mfab_inv_1 inverter63 (.A(n63), .Y(out));
endmodule
