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
                RECT 0.37 17.445 2.37 18.245 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 0.54 11.745 0.8 17.195 ; 
            RECT 0.8 11.745 4.71 12.005 ; 
            RECT 0.8 16.935 4.71 17.195 ; 
            RECT 1.345 12.58 1.645 13.56 ; 
            RECT 1.345 12.58 4.165 13.56 ; 
            RECT 1.345 13.98 1.645 14.96 ; 
            RECT 1.345 15.38 1.645 16.36 ; 
            RECT 1.345 15.38 4.165 16.36 ; 
            RECT 2.595 12.005 2.915 12.74 ; 
            RECT 2.595 16.2 2.915 16.935 ; 
            RECT 3.865 12.58 4.165 13.56 ; 
            RECT 3.865 13.98 4.165 14.96 ; 
            RECT 3.865 15.38 4.165 16.36 ; 
            RECT 4.71 11.745 4.97 17.195 ; 
            RECT 11.135 12.235 16.585 12.495 ; 
            RECT 11.135 12.495 11.395 15.295 ; 
            RECT 11.135 15.295 16.585 15.555 ; 
            RECT 11.395 13.735 12.13 14.055 ; 
            RECT 11.97 13.04 12.95 13.34 ; 
            RECT 11.97 13.04 12.95 14.75 ; 
            RECT 11.97 14.45 12.95 14.75 ; 
            RECT 13.37 13.04 14.35 13.34 ; 
            RECT 13.37 14.45 14.35 14.75 ; 
            RECT 14.77 13.04 15.75 13.34 ; 
            RECT 14.77 13.04 15.75 14.75 ; 
            RECT 14.77 14.45 15.75 14.75 ; 
            RECT 15.59 13.735 16.325 14.055 ; 
            RECT 16.325 12.495 16.585 15.295 ; 
            RECT 23.81 12.235 29.26 12.495 ; 
            RECT 23.81 12.495 24.07 16.405 ; 
            RECT 23.81 16.405 29.26 16.665 ; 
            RECT 24.07 14.29 24.805 14.61 ; 
            RECT 24.645 13.04 25.625 13.34 ; 
            RECT 24.645 13.04 25.625 15.86 ; 
            RECT 24.645 15.56 25.625 15.86 ; 
            RECT 26.045 13.04 27.025 13.34 ; 
            RECT 26.045 15.56 27.025 15.86 ; 
            RECT 27.445 13.04 28.425 13.34 ; 
            RECT 27.445 13.04 28.425 15.86 ; 
            RECT 27.445 15.56 28.425 15.86 ; 
            RECT 28.265 14.29 29 14.61 ; 
            RECT 29 12.495 29.26 16.405 ; 
            RECT 29.76 12.275 35.21 12.535 ; 
            RECT 29.76 12.535 30.02 15.155 ; 
            RECT 29.76 15.155 35.21 15.415 ; 
            RECT 30.02 13.685 30.755 14.005 ; 
            RECT 30.595 13.08 31.575 13.38 ; 
            RECT 30.595 13.08 31.575 14.61 ; 
            RECT 30.595 14.31 31.575 14.61 ; 
            RECT 31.995 13.08 32.975 13.38 ; 
            RECT 31.995 14.31 32.975 14.61 ; 
            RECT 33.395 13.08 34.375 13.38 ; 
            RECT 33.395 13.08 34.375 14.61 ; 
            RECT 33.395 14.31 34.375 14.61 ; 
            RECT 34.215 13.685 34.95 14.005 ; 
            RECT 34.95 12.535 35.21 15.155 ; 
        LAYER Metal2 ;
            RECT 0 14.325 1.64 14.615 ; 
            RECT 0.43 14.325 0.83 14.615 ; 
            RECT 0.57 16.33 0.77 17.06 ; 
            RECT 3.87 14.325 5.51 14.615 ; 
            RECT 4.49 14.325 4.89 14.615 ; 
            RECT 11.27 12.265 12 12.465 ; 
            RECT 11.485 12.265 11.785 12.465 ; 
            RECT 13.715 11.695 14.005 13.335 ; 
            RECT 13.715 14.455 14.005 16.095 ; 
            RECT 26.39 11.695 26.68 12.715 ; 
            RECT 26.39 11.695 26.68 13.335 ; 
            RECT 26.39 15.565 26.68 17.205 ; 
            RECT 28.395 16.435 29.125 16.635 ; 
            RECT 28.61 16.435 28.91 16.635 ; 
            RECT 32.34 11.735 32.63 13.375 ; 
            RECT 32.34 12.355 32.63 12.755 ; 
            RECT 32.34 14.315 32.63 15.955 ; 
            RECT 34.345 12.305 35.075 12.505 ; 
            RECT 34.56 12.305 34.86 12.505 ; 
        LAYER Metal3 ;
            RECT 0 5.215 1.26 6.475 ; 
            RECT 0.43 14.325 0.83 14.615 ; 
            RECT 0.52 16.33 0.82 18.245 ; 
            RECT 0.52 17.445 0.82 18.245 ; 
            RECT 0.57 16.33 0.77 17.06 ; 
            RECT 4.49 14.325 4.89 14.615 ; 
            RECT 4.49 14.325 4.89 19.675 ; 
            RECT 4.49 19.275 26.735 19.675 ; 
            RECT 11.485 12.265 11.785 12.465 ; 
            RECT 11.485 12.265 11.785 18.245 ; 
            RECT 11.485 17.445 11.785 18.245 ; 
            RECT 13.4 18.845 14.66 20.105 ; 
            RECT 13.66 10.095 14.06 13.335 ; 
            RECT 13.71 14.455 14.01 18.245 ; 
            RECT 13.71 17.445 14.01 18.245 ; 
            RECT 13.715 11.695 14.005 13.335 ; 
            RECT 13.715 14.455 14.005 16.095 ; 
            RECT 13.76 10.095 13.96 11.095 ; 
            RECT 26.335 10.295 26.735 12.715 ; 
            RECT 26.335 10.295 28.715 10.695 ; 
            RECT 26.335 15.565 26.735 19.675 ; 
            RECT 26.39 11.695 26.68 12.715 ; 
            RECT 26.39 15.565 26.68 17.205 ; 
            RECT 28.415 10.295 28.615 10.695 ; 
            RECT 28.61 16.435 28.91 16.635 ; 
            RECT 28.61 16.435 28.91 18.245 ; 
            RECT 28.61 17.445 28.91 18.245 ; 
            RECT 29.51 12.355 30.96 12.755 ; 
            RECT 29.51 12.355 32.63 12.755 ; 
            RECT 32.335 14.315 32.635 18.245 ; 
            RECT 32.335 17.445 32.635 18.245 ; 
            RECT 32.34 12.355 32.63 12.755 ; 
            RECT 32.34 14.315 32.63 15.955 ; 
            RECT 34.56 12.305 34.86 12.505 ; 
            RECT 34.56 12.305 34.86 18.245 ; 
            RECT 34.56 17.445 34.86 18.245 ; 
        LAYER Metal4 ;
            RECT 0 5.215 1.26 6.475 ; 
            RECT 0.37 17.445 35.46 18.245 ; 
            RECT 0.52 17.445 0.82 18.245 ; 
            RECT 6.01 17.445 7.51 18.245 ; 
            RECT 11.485 17.445 11.785 18.245 ; 
            RECT 13.4 18.845 14.66 20.105 ; 
            RECT 13.71 17.445 14.01 18.245 ; 
            RECT 13.76 10.095 13.96 11.095 ; 
            RECT 28.365 10.245 28.665 10.745 ; 
            RECT 28.61 17.445 28.91 18.245 ; 
            RECT 29.51 12.355 30.96 12.755 ; 
            RECT 32.335 17.445 32.635 18.245 ; 
            RECT 34.56 17.445 34.86 18.245 ; 
        LAYER Metal5 ;
            RECT 0 5.215 1.26 6.475 ; 
            RECT 1.86 0 13.96 11.695 ; 
            RECT 6.01 17.445 7.51 18.245 ; 
            RECT 6.01 17.445 7.51 21.005 ; 
            RECT 6.01 20.705 22.05 37.15 ; 
            RECT 13.4 18.845 14.66 20.105 ; 
            RECT 13.56 5.215 15.915 6.475 ; 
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
            RECT 6.55 21.245 21.51 36.205 ; 
            RECT 13.21 18.845 14.85 21.25 ; 
            RECT 13.4 18.845 14.66 20.105 ; 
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

