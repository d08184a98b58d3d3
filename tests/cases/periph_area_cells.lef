VERSION 5.7 ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE  CoreSite
    SIZE        0.48 BY 3.78 ;
END  CoreSite

MACRO sg13g2_buf_1
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 0.3 0.3 ;
    END
  END A
END sg13g2_buf_1

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END sg13g2_inv_1

MACRO sg13g2_dlhq_1
  CLASS CORE ;
  SIZE 8.16 BY 3.78 ;
END sg13g2_dlhq_1

END LIBRARY
