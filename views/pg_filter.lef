# pg_filter abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_filter
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 47.83 BY 38.495 ;
    PIN bo 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.43 5.215 0.83 14.615 ; 
        END 
    END bo 
    PIN out 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 47.23 19.215 47.83 38.495 ; 
        END 
    END out 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.37 17.715 2.37 18.515 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.54 11.745 0.8 17.195 ; 
            RECT 0.8 11.745 5.02 12.005 ; 
            RECT 0.8 16.935 5.02 17.195 ; 
            RECT 1.345 12.58 1.645 13.56 ; 
            RECT 1.345 12.58 4.475 13.56 ; 
            RECT 1.345 13.98 1.645 14.96 ; 
            RECT 1.345 15.38 1.645 16.36 ; 
            RECT 1.345 15.38 4.475 16.36 ; 
            RECT 2.75 12.005 3.07 12.74 ; 
            RECT 2.75 16.2 3.07 16.935 ; 
            RECT 4.175 12.58 4.475 13.56 ; 
            RECT 4.175 13.98 4.475 14.96 ; 
            RECT 4.175 15.38 4.475 16.36 ; 
            RECT 5.02 11.745 5.28 17.195 ; 
            RECT 11.135 12.235 16.585 12.495 ; 
            RECT 11.135 12.495 11.395 15.445 ; 
            RECT 11.135 15.445 16.585 15.705 ; 
            RECT 11.395 13.81 12.13 14.13 ; 
            RECT 11.97 13.04 12.95 13.34 ; 
            RECT 11.97 13.04 12.95 14.9 ; 
            RECT 11.97 14.6 12.95 14.9 ; 
            RECT 13.37 13.04 14.35 13.34 ; 
            RECT 13.37 14.6 14.35 14.9 ; 
            RECT 14.77 13.04 15.75 13.34 ; 
            RECT 14.77 13.04 15.75 14.9 ; 
            RECT 14.77 14.6 15.75 14.9 ; 
            RECT 15.59 13.81 16.325 14.13 ; 
            RECT 16.325 12.495 16.585 15.445 ; 
            RECT 23.455 12.235 28.905 12.495 ; 
            RECT 23.455 12.495 23.715 16.715 ; 
            RECT 23.455 16.715 28.905 16.975 ; 
            RECT 23.715 14.445 24.45 14.765 ; 
            RECT 24.29 13.04 25.27 13.34 ; 
            RECT 24.29 13.04 25.27 16.17 ; 
            RECT 24.29 15.87 25.27 16.17 ; 
            RECT 25.69 13.04 26.67 13.34 ; 
            RECT 25.69 15.87 26.67 16.17 ; 
            RECT 27.09 13.04 28.07 13.34 ; 
            RECT 27.09 13.04 28.07 16.17 ; 
            RECT 27.09 15.87 28.07 16.17 ; 
            RECT 27.91 14.445 28.645 14.765 ; 
            RECT 28.645 12.495 28.905 16.715 ; 
            RECT 29.46 12.275 34.91 12.535 ; 
            RECT 29.46 12.535 29.72 15.155 ; 
            RECT 29.46 15.155 34.91 15.415 ; 
            RECT 29.72 13.685 30.455 14.005 ; 
            RECT 30.295 13.08 31.275 13.38 ; 
            RECT 30.295 13.08 31.275 14.61 ; 
            RECT 30.295 14.31 31.275 14.61 ; 
            RECT 31.695 13.08 32.675 13.38 ; 
            RECT 31.695 14.31 32.675 14.61 ; 
            RECT 33.095 13.08 34.075 13.38 ; 
            RECT 33.095 13.08 34.075 14.61 ; 
            RECT 33.095 14.31 34.075 14.61 ; 
            RECT 33.915 13.685 34.65 14.005 ; 
            RECT 34.65 12.535 34.91 15.155 ; 
        LAYER Metal2 ;
            RECT 0 14.325 1.64 14.615 ; 
            RECT 0.43 14.325 0.83 14.615 ; 
            RECT 0.57 16.33 0.77 17.06 ; 
            RECT 4.18 14.325 5.82 14.615 ; 
            RECT 4.8 14.325 5.2 14.615 ; 
            RECT 11.27 12.265 12 12.465 ; 
            RECT 11.485 12.265 11.785 12.465 ; 
            RECT 13.715 11.695 14.005 13.335 ; 
            RECT 13.715 14.605 14.005 16.245 ; 
            RECT 26.035 11.695 26.325 12.715 ; 
            RECT 26.035 11.695 26.325 13.335 ; 
            RECT 26.035 15.875 26.325 17.515 ; 
            RECT 28.04 16.745 28.77 16.945 ; 
            RECT 28.255 16.745 28.555 16.945 ; 
            RECT 32.04 11.735 32.33 13.375 ; 
            RECT 32.04 12.355 32.33 12.755 ; 
            RECT 32.04 14.315 32.33 15.955 ; 
            RECT 34.045 12.305 34.775 12.505 ; 
            RECT 34.26 12.305 34.56 12.505 ; 
        LAYER Metal3 ;
            RECT 0 5.215 1.26 6.475 ; 
            RECT 0.43 14.325 0.83 14.615 ; 
            RECT 0.52 16.33 0.82 18.515 ; 
            RECT 0.52 17.715 0.82 18.515 ; 
            RECT 0.57 16.33 0.77 17.06 ; 
            RECT 4.8 14.325 5.2 14.615 ; 
            RECT 4.8 14.325 5.2 19.945 ; 
            RECT 4.8 19.545 26.38 19.945 ; 
            RECT 11.485 12.265 11.785 12.465 ; 
            RECT 11.485 12.265 11.785 18.515 ; 
            RECT 11.485 17.715 11.785 18.515 ; 
            RECT 13.66 10.095 14.06 13.335 ; 
            RECT 13.71 14.605 14.01 18.515 ; 
            RECT 13.71 17.715 14.01 18.515 ; 
            RECT 13.71 19.115 14.97 20.375 ; 
            RECT 13.715 11.695 14.005 13.335 ; 
            RECT 13.715 14.605 14.005 16.245 ; 
            RECT 13.76 10.095 13.96 11.095 ; 
            RECT 25.98 10.295 26.38 12.715 ; 
            RECT 25.98 10.295 28.715 10.695 ; 
            RECT 25.98 15.875 26.38 19.945 ; 
            RECT 26.035 11.695 26.325 12.715 ; 
            RECT 26.035 15.875 26.325 17.515 ; 
            RECT 28.255 16.745 28.555 16.945 ; 
            RECT 28.255 16.745 28.555 18.515 ; 
            RECT 28.255 17.715 28.555 18.515 ; 
            RECT 28.415 10.295 28.615 10.695 ; 
            RECT 29.51 12.355 30.96 12.755 ; 
            RECT 29.51 12.355 32.33 12.755 ; 
            RECT 32.035 14.315 32.335 18.515 ; 
            RECT 32.035 17.715 32.335 18.515 ; 
            RECT 32.04 12.355 32.33 12.755 ; 
            RECT 32.04 14.315 32.33 15.955 ; 
            RECT 34.26 12.305 34.56 12.505 ; 
            RECT 34.26 12.305 34.56 18.515 ; 
            RECT 34.26 17.715 34.56 18.515 ; 
        LAYER Metal4 ;
            RECT 0 5.215 1.26 6.475 ; 
            RECT 0.37 17.715 35.16 18.515 ; 
            RECT 0.52 17.715 0.82 18.515 ; 
            RECT 6.32 17.715 7.82 18.515 ; 
            RECT 11.485 17.715 11.785 18.515 ; 
            RECT 13.71 17.715 14.01 18.515 ; 
            RECT 13.71 19.115 14.97 20.375 ; 
            RECT 13.76 10.095 13.96 11.095 ; 
            RECT 28.255 17.715 28.555 18.515 ; 
            RECT 28.365 10.245 28.665 10.745 ; 
            RECT 29.51 12.355 30.96 12.755 ; 
            RECT 32.035 17.715 32.335 18.515 ; 
            RECT 34.26 17.715 34.56 18.515 ; 
        LAYER Metal5 ;
            RECT 0 5.215 1.26 6.475 ; 
            RECT 1.86 0 13.96 11.695 ; 
            RECT 6.32 17.715 7.82 18.515 ; 
            RECT 6.32 17.715 7.82 21.275 ; 
            RECT 6.32 20.975 22.36 37.42 ; 
            RECT 13.56 5.215 15.915 6.475 ; 
            RECT 13.71 19.115 14.97 20.375 ; 
            RECT 13.76 10.095 13.96 11.095 ; 
            RECT 14.655 5.215 15.915 6.475 ; 
            RECT 16.515 0 28.615 11.695 ; 
            RECT 28.215 7.495 30.57 8.755 ; 
            RECT 28.415 10.295 28.615 10.695 ; 
            RECT 28.955 19.215 47.83 38.495 ; 
            RECT 29.31 7.495 30.57 8.755 ; 
            RECT 29.51 12.155 31.37 16.255 ; 
            RECT 29.51 12.355 30.96 12.755 ; 
            RECT 31.17 0 47.83 16.255 ; 
            RECT 37.76 15.855 39.02 18.615 ; 
            RECT 37.76 17.355 39.02 18.615 ; 
        LAYER TopMetal1 ;
            RECT 0 5.025 2.405 6.665 ; 
            RECT 0 5.215 1.26 6.475 ; 
            RECT 2.4 0.54 13.015 11.155 ; 
            RECT 6.86 21.515 21.82 36.475 ; 
            RECT 13.52 19.115 15.16 21.52 ; 
            RECT 13.71 19.115 14.97 20.375 ; 
            RECT 14.655 5.025 17.06 6.665 ; 
            RECT 14.655 5.215 15.915 6.475 ; 
            RECT 17.055 0.54 27.67 11.155 ; 
            RECT 29.31 7.305 31.715 8.945 ; 
            RECT 29.31 7.495 30.57 8.755 ; 
            RECT 29.495 19.755 47.29 37.55 ; 
            RECT 31.71 0.54 46.885 15.715 ; 
            RECT 37.57 17.355 39.21 19.76 ; 
            RECT 37.76 17.355 39.02 18.615 ; 
    END 
END pg_filter 
END LIBRARY 

