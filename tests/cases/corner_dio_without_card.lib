.LIB dio_tt
  .param schottky_nbl1_is = 1.0
  .include "sg13g2_esd.lib"
.ENDL dio_tt
