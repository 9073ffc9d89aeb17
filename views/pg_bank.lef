# pg_bank abstract, written by uwb-pg (crates/uwb-pg)
VERSION 5.8 ; 
MACRO pg_bank
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 36.13 BY 42.41 ;
    PIN x 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 12.805 7.265 20.265 7.565 ; 
        END 
    END x 
    PIN b0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 14.67 7.865 18.4 8.165 ; 
        END 
    END b0 
    PIN b1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal4 ;
                RECT 14.67 8.465 18.4 8.765 ; 
        END 
    END b1 
    PIN vss 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal4 ;
                RECT 12.49 4.865 36.13 5.165 ; 
        END 
    END vss 
    OBS 
        LAYER Metal1 ;
            RECT 13.855 0.05 19.22 0.31 ; 
            RECT 13.855 0.31 14.115 3.805 ; 
            RECT 13.855 3.805 19.22 4.065 ; 
            RECT 14.39 0.98 14.6 1.36 ; 
            RECT 14.415 0.98 14.575 2.535 ; 
            RECT 14.67 0.15 14.83 0.775 ; 
            RECT 14.9 0.98 15.11 1.36 ; 
            RECT 14.925 0.98 15.085 2.535 ; 
            RECT 15.215 3.36 17.855 3.57 ; 
            RECT 15.41 1.57 15.62 1.95 ; 
            RECT 15.435 1.57 15.595 2.535 ; 
            RECT 15.92 0.98 16.13 1.36 ; 
            RECT 15.945 0.98 16.105 2.535 ; 
            RECT 16.235 0.54 16.835 0.75 ; 
            RECT 16.43 2.16 16.64 2.54 ; 
            RECT 16.455 1.575 16.615 2.54 ; 
            RECT 16.94 0.98 17.15 1.36 ; 
            RECT 16.965 0.98 17.125 2.535 ; 
            RECT 17.45 2.75 17.66 3.13 ; 
            RECT 17.475 1.575 17.635 3.13 ; 
            RECT 17.96 0.98 18.17 1.36 ; 
            RECT 17.985 0.98 18.145 2.535 ; 
            RECT 18.24 0.15 18.4 0.775 ; 
            RECT 18.47 0.98 18.68 1.36 ; 
            RECT 18.495 0.98 18.655 2.535 ; 
            RECT 18.96 0.31 19.22 3.805 ; 
        LAYER Metal2 ;
            RECT 13.99 0.08 14.72 0.28 ; 
            RECT 14.205 0.08 14.505 0.28 ; 
            RECT 14.305 0.98 18.765 1.36 ; 
            RECT 14.305 1.57 18.765 1.95 ; 
            RECT 14.305 2.16 18.765 2.54 ; 
            RECT 14.305 2.75 18.765 3.13 ; 
            RECT 15.255 1.57 15.555 1.95 ; 
            RECT 15.855 0.98 16.155 1.36 ; 
            RECT 16.17 0.545 16.9 0.745 ; 
            RECT 16.17 0.545 17.5 0.745 ; 
            RECT 16.17 3.365 16.9 3.565 ; 
            RECT 16.385 3.365 16.685 3.565 ; 
            RECT 17.15 0.545 17.45 0.745 ; 
            RECT 17.755 2.16 18.055 2.54 ; 
            RECT 18.355 2.75 18.655 3.13 ; 
            RECT 31.19 9.61 31.48 10.275 ; 
            RECT 31.19 9.61 32.38 9.81 ; 
            RECT 32.03 9.61 32.33 9.81 ; 
            RECT 32.45 10.565 32.74 11.23 ; 
            RECT 32.45 10.565 33.64 10.765 ; 
            RECT 33.29 10.565 33.59 10.765 ; 
            RECT 33.71 11.52 34 12.185 ; 
            RECT 33.71 11.52 34.9 11.72 ; 
            RECT 34.34 12.475 34.63 13.14 ; 
            RECT 34.34 12.475 35.53 12.675 ; 
            RECT 34.55 11.52 34.85 11.72 ; 
            RECT 35.18 12.475 35.48 12.675 ; 
        LAYER Metal3 ;
            RECT 2.705 15.07 34.63 15.27 ; 
            RECT 2.705 24.825 34.63 25.025 ; 
            RECT 2.705 34.58 34.63 34.78 ; 
            RECT 9.005 24.005 34.63 24.205 ; 
            RECT 9.005 24.415 32.74 24.615 ; 
            RECT 14.205 0.08 14.505 0.28 ; 
            RECT 14.205 0.08 14.505 5.165 ; 
            RECT 14.205 4.865 14.505 5.165 ; 
            RECT 15.255 1.57 15.555 1.95 ; 
            RECT 15.255 1.57 15.555 6.365 ; 
            RECT 15.255 6.065 15.555 6.365 ; 
            RECT 15.305 25.235 31.48 25.435 ; 
            RECT 15.855 0.98 16.155 1.36 ; 
            RECT 15.855 0.98 16.155 7.565 ; 
            RECT 15.855 7.265 16.155 7.565 ; 
            RECT 16.385 3.365 16.685 3.565 ; 
            RECT 16.385 3.365 16.685 8.765 ; 
            RECT 16.385 8.465 16.685 8.765 ; 
            RECT 17.15 0.545 17.45 0.745 ; 
            RECT 17.15 0.545 17.45 8.165 ; 
            RECT 17.15 7.865 17.45 8.165 ; 
            RECT 17.755 2.16 18.055 2.54 ; 
            RECT 17.755 2.16 18.055 5.765 ; 
            RECT 17.755 5.465 18.055 5.765 ; 
            RECT 18.355 2.75 18.655 3.13 ; 
            RECT 18.355 2.75 18.655 6.965 ; 
            RECT 18.355 6.665 18.655 6.965 ; 
            RECT 21.605 23.185 34.63 23.385 ; 
            RECT 21.605 23.595 34 23.795 ; 
            RECT 31.14 9.515 31.53 10.325 ; 
            RECT 32.03 5.465 32.33 5.765 ; 
            RECT 32.03 5.465 32.33 9.81 ; 
            RECT 32.03 9.61 32.33 9.81 ; 
            RECT 32.4 10.47 32.79 11.28 ; 
            RECT 33.29 6.065 33.59 6.365 ; 
            RECT 33.29 6.065 33.59 10.765 ; 
            RECT 33.29 10.565 33.59 10.765 ; 
            RECT 33.66 11.425 34.05 12.235 ; 
            RECT 34.29 12.38 34.68 13.19 ; 
            RECT 34.55 6.665 34.85 6.965 ; 
            RECT 34.55 6.665 34.85 11.72 ; 
            RECT 34.55 11.52 34.85 11.72 ; 
            RECT 35.18 4.865 35.48 5.165 ; 
            RECT 35.18 4.865 35.48 12.675 ; 
            RECT 35.18 12.475 35.48 12.675 ; 
        LAYER Metal4 ;
            RECT 2.75 15.025 2.95 16.345 ; 
            RECT 2.75 24.78 2.95 26.1 ; 
            RECT 2.75 34.535 2.95 35.855 ; 
            RECT 3.57 15.025 3.77 17.04 ; 
            RECT 3.57 24.78 3.77 26.795 ; 
            RECT 3.57 34.535 3.77 36.55 ; 
            RECT 9.05 15.025 9.25 16.345 ; 
            RECT 9.05 24.37 9.25 26.1 ; 
            RECT 9.05 34.535 9.25 35.855 ; 
            RECT 9.87 15.025 10.07 17.04 ; 
            RECT 9.87 24.78 10.07 26.795 ; 
            RECT 9.87 34.535 10.07 36.55 ; 
            RECT 12.805 5.465 32.98 5.765 ; 
            RECT 12.805 6.065 34.24 6.365 ; 
            RECT 12.805 6.665 35.5 6.965 ; 
            RECT 14.205 4.865 14.505 5.165 ; 
            RECT 15.255 6.065 15.555 6.365 ; 
            RECT 15.35 15.025 15.55 16.345 ; 
            RECT 15.35 25.19 15.55 26.1 ; 
            RECT 15.35 34.535 15.55 35.855 ; 
            RECT 15.855 7.265 16.155 7.565 ; 
            RECT 16.17 15.025 16.37 17.04 ; 
            RECT 16.17 24.78 16.37 26.795 ; 
            RECT 16.17 34.535 16.37 36.55 ; 
            RECT 16.385 8.465 16.685 8.765 ; 
            RECT 17.15 7.865 17.45 8.165 ; 
            RECT 17.755 5.465 18.055 5.765 ; 
            RECT 18.355 6.665 18.655 6.965 ; 
            RECT 21.65 15.025 21.85 16.345 ; 
            RECT 21.65 23.55 21.85 26.1 ; 
            RECT 21.65 34.535 21.85 35.855 ; 
            RECT 22.47 15.025 22.67 17.04 ; 
            RECT 22.47 24.78 22.67 26.795 ; 
            RECT 22.47 34.535 22.67 36.55 ; 
            RECT 27.95 15.025 28.15 16.345 ; 
            RECT 27.95 24.78 28.15 26.1 ; 
            RECT 27.95 34.535 28.15 35.855 ; 
            RECT 28.77 15.025 28.97 17.04 ; 
            RECT 28.77 24.78 28.97 26.795 ; 
            RECT 28.77 34.535 28.97 36.55 ; 
            RECT 31.235 9.61 31.435 25.48 ; 
            RECT 31.865 10.565 32.065 25.48 ; 
            RECT 32.03 5.465 32.33 5.765 ; 
            RECT 32.495 10.565 32.695 24.66 ; 
            RECT 33.125 11.52 33.325 24.66 ; 
            RECT 33.29 6.065 33.59 6.365 ; 
            RECT 33.755 11.52 33.955 23.84 ; 
            RECT 34.385 12.475 34.585 34.825 ; 
            RECT 34.55 6.665 34.85 6.965 ; 
            RECT 35.18 4.865 35.48 5.165 ; 
        LAYER Metal5 ;
            RECT 0 16.75 5.7 22.9 ; 
            RECT 0 26.505 5.7 32.655 ; 
            RECT 0 36.26 5.7 42.41 ; 
            RECT 2.54 15.89 3.16 16.51 ; 
            RECT 2.54 25.645 3.16 26.265 ; 
            RECT 2.54 35.4 3.16 36.02 ; 
            RECT 6.3 16.75 12 22.9 ; 
            RECT 6.3 26.505 12 32.655 ; 
            RECT 6.3 36.26 12 42.41 ; 
            RECT 8.84 15.89 9.46 16.51 ; 
            RECT 8.84 25.645 9.46 26.265 ; 
            RECT 8.84 35.4 9.46 36.02 ; 
            RECT 12.6 16.75 18.3 22.9 ; 
            RECT 12.6 26.505 18.3 32.655 ; 
            RECT 12.6 36.26 18.3 42.41 ; 
            RECT 15.14 15.89 15.76 16.51 ; 
            RECT 15.14 25.645 15.76 26.265 ; 
            RECT 15.14 35.4 15.76 36.02 ; 
            RECT 18.9 16.75 24.6 22.9 ; 
            RECT 18.9 26.505 24.6 32.655 ; 
            RECT 18.9 36.26 24.6 42.41 ; 
            RECT 21.44 15.89 22.06 16.51 ; 
            RECT 21.44 25.645 22.06 26.265 ; 
            RECT 21.44 35.4 22.06 36.02 ; 
            RECT 25.2 16.75 30.9 22.9 ; 
            RECT 25.2 26.505 30.9 32.655 ; 
            RECT 25.2 36.26 30.9 42.41 ; 
            RECT 27.74 15.89 28.36 16.51 ; 
            RECT 27.74 25.645 28.36 26.265 ; 
            RECT 27.74 35.4 28.36 36.02 ; 
        LAYER TopMetal1 ;
            RECT 0.54 17.74 5.16 22.36 ; 
            RECT 0.54 27.495 5.16 32.115 ; 
            RECT 0.54 37.25 5.16 41.87 ; 
            RECT 2.03 15.57 3.67 17.8 ; 
            RECT 2.03 25.325 3.67 27.555 ; 
            RECT 2.03 35.08 3.67 37.31 ; 
            RECT 6.84 17.74 11.46 22.36 ; 
            RECT 6.84 27.495 11.46 32.115 ; 
            RECT 6.84 37.25 11.46 41.87 ; 
            RECT 8.33 15.57 9.97 17.8 ; 
            RECT 8.33 25.325 9.97 27.555 ; 
            RECT 8.33 35.08 9.97 37.31 ; 
            RECT 13.14 17.74 17.76 22.36 ; 
            RECT 13.14 27.495 17.76 32.115 ; 
            RECT 13.14 37.25 17.76 41.87 ; 
            RECT 14.63 15.57 16.27 17.8 ; 
            RECT 14.63 25.325 16.27 27.555 ; 
            RECT 14.63 35.08 16.27 37.31 ; 
            RECT 19.44 17.74 24.06 22.36 ; 
            RECT 19.44 27.495 24.06 32.115 ; 
            RECT 19.44 37.25 24.06 41.87 ; 
            RECT 20.93 15.57 22.57 17.8 ; 
            RECT 20.93 25.325 22.57 27.555 ; 
            RECT 20.93 35.08 22.57 37.31 ; 
            RECT 25.74 17.74 30.36 22.36 ; 
            RECT 25.74 27.495 30.36 32.115 ; 
            RECT 25.74 37.25 30.36 41.87 ; 
            RECT 27.23 15.57 28.87 17.8 ; 
            RECT 27.23 25.325 28.87 27.555 ; 
            RECT 27.23 35.08 28.87 37.31 ; 
    END 
END pg_bank 
END LIBRARY 

